"""Dewbeam model fits and measurements"""

import math

import numpy as np


class FitError(Exception):
    pass


# ngspice output

def read_columns(path, vectors, complex_values=False):
    """Read a wrdata file of `vectors` vectors into (scale, [vector, ...])."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"cannot read {path}: {error}") from None
    width = 3 if complex_values else 2
    if data.shape[0] == 0 or data.shape[1] != width * vectors:
        raise FitError(f"{path}: {data.shape[1]} columns, expected {width * vectors}")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not a number")
    scale = data[:, 0]
    if complex_values:
        columns = [data[:, width * k + 1] + 1j * data[:, width * k + 2] for k in range(vectors)]
    else:
        columns = [data[:, width * k + 1] for k in range(vectors)]
    return scale, columns


# S-parameters

def s21_db_at(frequency, s21, target):
    """S21 in dB at the target frequency, interpolated on the complex values of a grid."""
    frequency = np.asarray(frequency, float)
    s21 = np.asarray(s21, complex)
    if len(frequency) != len(s21) or len(frequency) < 2:
        raise FitError("S21 needs at least two points, one value a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(s21))):
        raise FitError("S21 holds a value that is not a number")
    if np.any(np.diff(frequency) <= 0):
        raise FitError("the frequencies of S21 do not rise")
    if not frequency[0] <= target <= frequency[-1]:
        raise FitError(f"{target:g} Hz lies outside the S21 grid")
    value = np.interp(target, frequency, s21.real) + 1j * np.interp(target, frequency, s21.imag)
    if abs(value) == 0:
        raise FitError("S21 is zero")
    return 20 * math.log10(abs(value))


# Operating point

def largest_shift(first, second, names):
    """Largest absolute difference between two sets of node voltages, over the named nodes."""
    shifts = [abs(first[name] - second[name]) for name in names]
    if not shifts or not all(math.isfinite(shift) for shift in shifts):
        raise FitError("a node voltage that is not a number")
    return max(shifts)


def secant_root(function, first, second, tolerance, iterations=10):
    """x where function(x) = 0, by secant steps from two first guesses; within tolerance of the value."""
    x0, x1 = first, second
    f0, f1 = function(x0), function(x1)
    for _ in range(iterations):
        if abs(f1) <= tolerance:
            return x1
        if f1 == f0:
            raise FitError("the secant search stalled on two equal values")
        x0, x1, f0 = x1, x1 - f1 * (x1 - x0) / (f1 - f0), f1
        if not math.isfinite(x1):
            raise FitError("the secant search left the finite numbers")
        f1 = function(x1)
    if abs(f1) <= tolerance:
        return x1
    raise FitError(f"the secant search ended {f1:g} from zero after {iterations} steps")


# Pair nonlinearity

def series_resistance_fit(voltage, current):
    """Fit v = a*ln(i) + b + r*i to an exponential junction behind a series resistance, giving (a, b, r)."""
    voltage = np.asarray(voltage, float)
    current = np.asarray(current, float)
    if len(voltage) < 4 or len(voltage) != len(current):
        raise FitError("the junction fit needs at least four points")
    if np.any(current <= 0) or not np.all(np.isfinite(voltage)):
        raise FitError("the junction fit needs finite voltages and positive currents")
    matrix = np.vstack([np.log(current), np.ones_like(current), current]).T
    (slope, offset, resistance), *_ = np.linalg.lstsq(matrix, voltage, rcond=None)
    if slope <= 0:
        raise FitError("the junction fit gives no rising exponential")
    return float(slope), float(offset), float(resistance)


def cubic_fit(x, y, centre, half_width):
    """Coefficients c0 to c3 of y = c0 + c1*u + c2*u^2 + c3*u^3 with u = x - centre, within the window."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) != len(y) or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("the cubic fit needs finite pairs of values")
    inside = np.abs(x - centre) <= half_width
    if inside.sum() < 6:
        raise FitError(f"only {inside.sum()} points lie within {half_width:g} of {centre:g}")
    u = x[inside] - centre
    return [float(c) for c in np.polynomial.polynomial.polyfit(u, y[inside], 3)]


def pair_coefficients(base_emitter, current, operating_current, half_width=0.008):
    """Intrinsic transconductance series of the pair from a DC sweep of its base-emitter voltage.

    The series resistance from the junction fit is taken off the applied voltage first, so the
    coefficients act on the voltage across the junction, as the model's gm, a2 and a3 do.
    """
    base_emitter = np.asarray(base_emitter, float)
    current = np.asarray(current, float)
    window = (current > 0.3 * operating_current) & (current < 2.0 * operating_current)
    slope, _, resistance = series_resistance_fit(base_emitter[window], current[window])
    junction = base_emitter - resistance * current
    centre = float(np.interp(operating_current, current, junction))
    c0, c1, c2, c3 = cubic_fit(junction, current, centre, half_width)
    if c1 <= 0:
        raise FitError("the pair's transconductance is not positive")
    return {"ic0": c0, "gm": c1, "a2": c2, "a3": c3, "re": resistance, "slope": slope}


# Passives

def coil_values(impedance, omega):
    """Inductance and series resistance of a coil from its impedance."""
    if impedance.imag <= 0:
        raise FitError("a coil that is not inductive")
    return impedance.imag / omega, impedance.real


def capacitor_values(impedance, omega):
    """Capacitance and series resistance of a capacitor from its impedance."""
    if impedance.imag >= 0:
        raise FitError("a capacitor that is not capacitive")
    return -1 / (omega * impedance.imag), impedance.real


def resistor_values(impedance, omega):
    """Resistance and parallel capacitance of a resistor from its impedance."""
    admittance = 1 / impedance
    if admittance.real <= 0:
        raise FitError("a resistor with no positive resistance")
    return 1 / admittance.real, max(admittance.imag / omega, 0.0)


# Pair and cascode small-signal circuit

# Nodes: b1, e1, c2 (the core's ports), then bi, ei, mid and b2i inside.
CORE_FREE = ("rb", "cpi", "gpi", "cmu", "cmid", "cpi2", "gm2", "rb2", "cmu2", "cc", "cb", "ce", "cbe", "cce")
CORE_START = {"rb": 5.0, "cpi": 120e-15, "gpi": 6e-4, "cmu": 10e-15, "cmid": 30e-15, "cpi2": 120e-15,
              "gm2": 0.19, "rb2": 150.0, "cmu2": 15e-15, "cc": 25e-15, "cb": 25e-15, "ce": 30e-15,
              "cbe": 15e-15, "cce": 5e-15}


def core_admittance(values, omega):
    """3 by 3 admittance matrices (b1, e1, c2) of the model's pair and cascode, one a frequency."""
    omega = np.atleast_1d(np.asarray(omega, float))
    s = 1j * omega
    matrix = np.zeros((len(omega), 7, 7), complex)

    def branch(a, b, y):
        for node in (a, b):
            if node is not None:
                matrix[:, node, node] += y
        if a is not None and b is not None:
            matrix[:, a, b] -= y
            matrix[:, b, a] -= y

    def transconductance(source, sink, plus, minus, g):
        # current g*v(plus, minus) leaves source and enters sink
        for node, sign in ((source, 1), (sink, -1)):
            matrix[:, node, plus] += sign * g
            matrix[:, node, minus] -= sign * g

    v = values
    branch(0, 3, 1 / v["rb"])
    branch(3, 4, s * v["cpi"] + v["gpi"])
    branch(4, 1, 1 / v["re"])
    branch(3, 5, s * v["cmu"])
    transconductance(5, 4, 3, 4, v["gm"])
    branch(5, None, s * v["cmid"])
    branch(6, 5, s * v["cpi2"] + v["gpi"] * v["gm2"] / v["gm"])
    transconductance(2, 5, 6, 5, v["gm2"])
    branch(6, None, 1 / v["rb2"])
    branch(6, 2, s * v["cmu2"])
    branch(2, None, s * v["cc"])
    branch(0, None, s * v["cb"])
    branch(1, None, s * v["ce"])
    branch(0, 1, s * v["cbe"])
    branch(2, 1, s * v["cce"])
    outer, inner = matrix[:, :3, :3], matrix[:, 3:, 3:]
    return outer - matrix[:, :3, 3:] @ np.linalg.solve(inner, matrix[:, 3:, :3])


def fit_core(frequency, admittance, fixed, iterations=200):
    """Fit the free elements of the pair and cascode to measured admittance matrices.

    Levenberg-Marquardt on the logarithms of the values, each matrix entry weighted by its own
    mean magnitude over the frequencies. Returns the values and the largest relative error of
    an entry at any frequency.
    """
    frequency = np.asarray(frequency, float)
    admittance = np.asarray(admittance, complex)
    if admittance.shape != (len(frequency), 3, 3) or not np.all(np.isfinite(admittance)):
        raise FitError("the core fit needs one finite 3 by 3 admittance a frequency")
    omega = 2 * np.pi * frequency
    weight = np.abs(admittance).mean(axis=0)
    weight = np.maximum(weight, 1e-3 * weight.max())

    def residual(x):
        values = dict(fixed) | dict(zip(CORE_FREE, np.exp(x)))
        error = (core_admittance(values, omega) - admittance) / weight
        return np.concatenate([error.real.ravel(), error.imag.ravel()])

    x = np.log([CORE_START[name] for name in CORE_FREE])
    r = residual(x)
    cost, damping = r @ r, 1e-2
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(x)))
        for k in range(len(x)):
            step = np.zeros_like(x)
            step[k] = 1e-6
            jacobian[:, k] = (residual(x + step) - r) / 1e-6
        normal, gradient = jacobian.T @ jacobian, jacobian.T @ r
        improved = False
        while damping < 1e8:
            move = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial = x + np.clip(move, -1, 1)
            trial_r = residual(trial)
            if trial_r @ trial_r < cost:
                change = cost - trial_r @ trial_r
                x, r, cost = trial, trial_r, trial_r @ trial_r
                damping = max(damping / 3, 1e-9)
                improved = True
                break
            damping *= 4
        if not improved or change < 1e-12 * cost:
            break
    values = dict(fixed) | dict(zip(CORE_FREE, np.exp(x)))
    model = core_admittance(values, omega)
    worst = float(np.max(np.abs(model - admittance) / weight))
    return values, worst


def amplifier_s21(values, frequency, z0=50.0):
    """Small-signal S21 of the whole model, as dewbeam_lna.va computes it, for a check of the source."""
    frequency = np.atleast_1d(np.asarray(frequency, float))
    omega = 2 * np.pi * frequency
    s = 1j * omega
    v = values
    nodes = {name: k for k, name in enumerate(("rfin", "bnode", "b1", "e1", "c2", "vcore", "rfout"))}
    matrix = np.zeros((len(omega), len(nodes), len(nodes)), complex)

    def branch(a, b, y):
        for node in (a, b):
            if node is not None:
                matrix[:, nodes[node], nodes[node]] += y
        if a is not None and b is not None:
            matrix[:, nodes[a], nodes[b]] -= y
            matrix[:, nodes[b], nodes[a]] -= y

    def capacitor(c, r):
        return 1 / (r + 1 / (s * c))

    branch("rfin", None, 1 / z0)
    branch("rfin", "bnode", capacitor(v["cin"], v["rcin"]))
    branch("bnode", None, 1 / v["rchoke"] + s * v["cchoke"])
    branch("bnode", "b1", 1 / (v["rlb"] + s * v["lb"] + v["rbus_b"]))
    branch("e1", None, 1 / (v["rbus_e"] + v["rle"] + s * v["le"]))
    branch("c2", "vcore", 1 / (v["rlc"] + s * v["lc"]) + 1 / v["rp"] + s * v["cp"])
    branch("vcore", None, capacitor(v["ccore"], v["rccore"]) + 1 / v["rfeed"])
    branch("c2", "rfout", capacitor(v["cout"], v["rcout"]))
    branch("rfout", None, 1 / v["rout"] + s * v["crout"] + 1 / z0)
    core = core_admittance(values, omega)
    ports = [nodes["b1"], nodes["e1"], nodes["c2"]]
    for row in range(3):
        for column in range(3):
            matrix[:, ports[row], ports[column]] += core[:, row, column]
    drive = np.zeros((len(omega), len(nodes)), complex)
    drive[:, nodes["rfin"]] = 1 / z0
    voltages = np.linalg.solve(matrix, drive[..., None])[..., 0]
    return 2 * voltages[:, nodes["rfout"]]


# Two-tone measurement

def resample(time, signal, grid):
    """Signal at the grid's times, by four-point Lagrange interpolation on the simulator's own steps.

    ngspice cuts its steps below the largest one wherever the truncation error asks, and the
    linear interpolation of its linearize command moved the typical corner's IIP3 by 0.06 dB.
    """
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    grid = np.asarray(grid, float)
    if len(time) < 4 or len(time) != len(signal):
        raise FitError("resampling needs at least four samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise FitError("resampling needs finite values")

    # merge the two points that ngspice can leave at a breakpoint
    # They lie about 1e-16 s apart, below the printed digits, and a four-point stencil across
    # them would divide by that gap. A smooth signal moves little over a millionth of a step.
    steps = np.diff(time)
    if np.any(steps > 0):
        crowded = (steps >= 0) & (steps <= 1e-6 * np.median(steps[steps > 0]))
        if np.any(crowded):
            span = max(float(np.ptp(signal)), 1e-30)
            if np.any(np.abs(np.diff(signal)[crowded]) > 1e-3 * span):
                raise FitError("two different values at one time")
            keep = np.concatenate((~crowded, [True]))
            time, signal = time[keep], signal[keep]
    if len(time) < 4 or np.any(np.diff(time) <= 0):
        raise FitError("resampling needs at least four samples at rising times")
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise FitError("the grid reaches outside the simulated time")
    first = np.clip(np.searchsorted(time, grid) - 2, 0, len(time) - 4)
    points = [time[first + k] for k in range(4)]
    result = np.zeros_like(grid)
    for k in range(4):
        basis = np.ones_like(grid)
        for m in range(4):
            if m != k:
                basis *= (grid - points[m]) / (points[k] - points[m])
        result += basis * signal[first + k]
    return result


def tone_amplitudes(time, signal, frequencies):
    """Amplitudes of the given frequencies in a signal sampled evenly over whole periods of each."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    if len(time) != len(signal) or len(time) < 8:
        raise FitError("a tone measurement needs at least eight samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise FitError("the signal holds a value that is not a number")
    step = np.diff(time)
    if np.max(np.abs(step - step.mean())) > 1e-6 * step.mean():
        raise FitError("the samples are not evenly spaced")
    span = len(time) * step.mean()
    amplitudes = []
    for frequency in frequencies:
        cycles = frequency * span
        if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
            raise FitError(f"{frequency:g} Hz does not fit a whole number of periods into {span:g} s")
        phase = 2 * np.pi * frequency * time
        amplitudes.append(2 * abs(np.mean(signal * np.exp(-1j * phase))))
    return amplitudes


def amplitude_dbm(amplitude, z0=50.0):
    """Power in dBm of a sine of the given peak amplitude across z0."""
    return 10 * math.log10(amplitude * amplitude / (2 * z0) / 1e-3)


def source_amplitude(available_dbm, z0=50.0):
    """Peak amplitude of a source behind z0 that makes the given power available to a matched load."""
    return math.sqrt(8 * z0 * 10 ** (available_dbm / 10) * 1e-3)


def iip3_dbm(time, signal, low, high, input_dbm, z0=50.0):
    """Input IP3 in dBm from the output of a two-tone test, taken on the stronger product.

    low and high are the tone frequencies and input_dbm the available power of each tone.
    Returns (iip3, the IIP3 from each product, fundamental output in dBm).
    """
    lower_product, upper_product = 2 * low - high, 2 * high - low
    tone_low, tone_high, product_low, product_high = tone_amplitudes(
        time, signal, (low, high, lower_product, upper_product))
    if min(product_low, product_high) <= 0:
        raise FitError("a third-order product is exactly zero")
    dbm = [amplitude_dbm(a, z0) for a in (tone_low, tone_high, product_low, product_high)]
    fundamental = (dbm[0] + dbm[1]) / 2
    each = [input_dbm + (fundamental - product) / 2 for product in dbm[2:]]
    return worst_iip3(each), each, fundamental


def worst_iip3(values):
    """The lower IIP3 of the two products."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise FitError("an IIP3 that is not a number")
    return min(values)


# Compression

def compression_point(input_dbm, output_dbm, drop=1.0):
    """Input and output power where the gain has fallen by drop dB from its value at the lowest input.

    The first crossing from the low end counts, interpolated between the two points around it.
    Returns None when the gain never falls that far within the sweep.
    """
    input_dbm = np.asarray(input_dbm, float)
    output_dbm = np.asarray(output_dbm, float)
    if len(input_dbm) < 2 or len(input_dbm) != len(output_dbm):
        raise FitError("a compression sweep needs at least two points")
    if not (np.all(np.isfinite(input_dbm)) and np.all(np.isfinite(output_dbm))):
        raise FitError("the compression sweep holds a value that is not a number")
    if np.any(np.diff(input_dbm) <= 0):
        raise FitError("the input power of a compression sweep must rise")
    gain = output_dbm - input_dbm
    target = gain[0] - drop
    for k in range(1, len(gain)):
        if gain[k] <= target:
            share = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
            point = input_dbm[k - 1] + share * (input_dbm[k] - input_dbm[k - 1])
            return float(point), float(point + target)
    return None

#!/usr/bin/env python3
"""Dewbeam model bench"""

import json
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import lna_fit  # noqa: E402
import spice_batch  # noqa: E402
from lna_fit import FitError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "dewbeam_lna.va"
FREQUENCY = 13e9
OMEGA = 2 * math.pi * FREQUENCY

# The transistor S21 that the model is held to comes from the RF path alone, on the bias that
# the calibration search reached. ngspice hands .sp the state of its transient operating point's
# last time steps, so the rf bench checks S21 against a 13 GHz tone under up to twelve
# transient-op settings, which took 91 CPU seconds at tt. With the bias side cut at the block
# boundary, Newton converges on what is left and .sp linearises a true DC solution in under a
# second. At tt this S21 was 16.672 dB, against 16.603 dB from the rf bench's .sp and 16.646 dB
# from its tone. The cut blocks' nodes are held as when enabled (ena at vcc, enb at ground), and
# the DAC's output by a current source set so that the pair carries the search's final current.
BIAS_BLOCKS = {"level_up", "level_down", "vcc_good", "dac_bias", "dac", "comparator"}
PASSIVES = {"cap_cmim", "rppd", "rsil", "coil", "rparasitic", "cparasitic"}

# Two-tone test, both tones and both products on a 10 MHz grid, so 100 ns holds whole periods
TONE_LOW, TONE_HIGH = 13.00e9, 13.01e9
TONE_DBM = -40.0
TONE_STEP = 1e-12
TONE_SETTLE = 100e-9
TONE_SPAN = 100e-9

# Largest distance of the RF path's operating point from the search's own
OP_SHIFT_LIMIT_MV = 1.0

# Largest distance of the model's second- and third-order terms from the pair's cubic fit
SERIES_TOLERANCE = 0.2


BenchError = spice_batch.BatchError
environment = spice_batch.environment
child_seconds = spice_batch.child_seconds
ngspice = spice_batch.run


def subcircuit_lines(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b[^\n]*\n(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"no subcircuit {name}")
    lines, joined = [], []
    for line in match[1].split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    for line in joined:
        lines.append(re.sub(r"\s*;.*$", "", line))
    return lines


def instance(line):
    """(name, nodes, model, parameters) of an instance line."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    parameters = [word for word in words if "=" in word]
    return positional[0], positional[1:-1], positional[-1], parameters


def rf_path(top):
    """The RF path of dewbeam as its own subcircuit, with the bias side cut at the block boundary."""
    kept = [line for line in subcircuit_lines(top, "dewbeam") if instance(line)[2].lower() not in BIAS_BLOCKS]
    used = {}
    for line in kept:
        for node in instance(line)[1]:
            used[node] = used.get(node, 0) + 1
    # Drop wire loads on nets that only the cut blocks reached
    kept = [line for line in kept if instance(line)[2].lower() != "cparasitic"
            or any(used[node] > 1 for node in instance(line)[1] if node != "gnd")]
    names = {instance(line)[0].lower(): line for line in kept}
    for needed in ("xcore", "xlb", "xle", "xlc", "xcin", "xcout", "xrp", "xrout", "xccore", "xrch", "xrb1", "xre1"):
        if needed not in names:
            raise BenchError(f"dewbeam has no instance {needed}")
    body = "\n".join(kept)
    return f".subckt rf_path rfin rfout vbm ena enb iref vcc gnd\n{body}\n.ends rf_path\n", kept


def run_search(folder, header, netlist):
    """The calibration search of the whole circuit, as the cal and rf benches run it."""
    search = (ROOT / "benches" / "search.inc").read_text()
    saved = "save cmp vddl l.x1.xle.l1#branch l.x1.xlb.l1#branch"
    if search.count(saved) != 1:
        raise BenchError("benches/search.inc no longer has the save line that the bench extends")
    nodes = ["vbm", "vb2", "vcc_core", "b1", "e1", "c2"]
    search = search.replace(saved, saved + " " + " ".join(f"x1.{node}" for node in nodes))
    prints = "\n".join(
        f"let last_{node} = v(x1.{node})[last]\necho \"search_{node} = $&last_{node}\"" for node in nodes)
    deck = f"""Dewbeam model bench, calibration search
.include {header}
.include {netlist}
.include {ROOT}/cells/dewbeam.sp

* run on the final code
.param final_time=100n

vcc vcc 0 dc {{vdd}}
vddl vddl 0 dc {{vddl}}
bref iref 0 i = 50u*tanh(v(iref)/0.05)
rp1 rfin 0 50
rp2 rfout 0 50

x1 rfin rfout iref en_a strobe code0 code1 code2 code3 code4 code5 code6 code7 code8 cmp en_ack vcc vddl 0 dewbeam

{search}
.control
let ic_pair = i(l.x1.xle.l1) - i(l.x1.xlb.l1)
let last = length(time) - 1
let ic_last = ic_pair[last]
echo "search_code = $code"
echo "search_ic = $&ic_last"
{prints}

* drift of the pair current over the last 20 ns
let t_back = time[last] - 20n
meas tran ic_back find ic_pair at=$&t_back
let drift = 100*(ic_last - ic_back)/ic_last
echo "search_drift_pct = $&drift"
.endc
.end
"""
    log, used = ngspice(folder, "search", deck)
    names = ["search_code", "search_ic", "search_drift_pct"] + [f"search_{node}" for node in nodes]
    values = spice_batch.printed_values(log, names)
    return values, used


# S-parameter ports of the RF path
PORTS = """vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50"""


def rf_path_deck(header, netlist, path, control, dac_current="0.5m", ports=PORTS):
    return f"""Dewbeam model bench, RF path
.include {header}
.include {netlist}
{path}
vcc vcc 0 dc {{vdd}}
bref iref 0 i = 50u*tanh(v(iref)/0.05)
vena ena 0 dc {{vdd}}
venb enb 0 dc 0
idac vcc vbm dc {dac_current}
{ports}
x1 rfin rfout vbm ena enb iref vcc 0 rf_path
.control
set num_threads=1
{control}
.endc
.end
"""


def run_rf_path(folder, header, netlist, path, search):
    """S-parameters of the RF path on a Newton operating point at the calibrated pair current."""
    # Each trial current is a fresh operating point. A DC sweep of the DAC current from one
    # point to the next failed at ff_cold, where every fresh point converged by gmin stepping.
    target = search["search_ic"]
    trials = []

    def pair_error(dac):
        control = 'op\nlet ic_pair = i(l.x1.xle.l1) - i(l.x1.xlb.l1)\necho "trial_ic = $&ic_pair"'
        log, used = ngspice(folder, f"dac_trial{len(trials)}", rf_path_deck(header, netlist, path, control, f"{dac:.9e}"))
        trials.append(used)
        return spice_batch.printed_values(log, ["trial_ic"])["trial_ic"] - target

    # The replica carries a tenth of the pair's current by design.
    dac = lna_fit.secant_root(pair_error, target / 10, 1.05 * target / 10, 2e-4 * target)
    used = sum(trials)

    nodes = ["vb2", "vcc_core", "b1", "e1", "c2"]
    prints = "\n".join(f"let op_{node} = v(x1.{node})\necho \"rf_{node} = $&op_{node}\"" for node in nodes)
    control = f"""option keepopinfo
op
let ic_pair = i(l.x1.xle.l1) - i(l.x1.xlb.l1)
echo "rf_ic = $&ic_pair"
let op_vbm = v(vbm)
echo "rf_vbm = $&op_vbm"
{prints}
destroy all
sp lin 400 0.1G 40G
wrdata transistor_s.txt s_1_1 s_2_1 s_1_2 s_2_2

* operating point that .sp found for itself
setplot previous
let sp_b1 = v(x1.b1)
echo "sp_b1 = $&sp_b1"
"""
    log, used_op = ngspice(folder, "rf_path_sp", rf_path_deck(header, netlist, path, control, f"{dac:.9e}"))
    values = spice_batch.printed_values(log, ["rf_ic", "rf_vbm", "sp_b1"] + [f"rf_{node}" for node in nodes])
    frequency, (s11, s21, s12, s22) = lna_fit.read_columns(folder / "transistor_s.txt", 4, complex_values=True)
    values["dac_current"] = dac
    values["s21_db"] = lna_fit.s21_db_at(frequency, s21, FREQUENCY)
    return values, used + used_op


def core_deck(header, netlist, vb2_lines, op, control):
    """lna_core held at the RF path's operating point, with its cascode bias as dewbeam connects it."""
    extra = "\n".join(vb2_lines)
    return f"""Dewbeam model bench, core
.include {header}
.include {netlist}
vb b1 0 dc {op['rf_b1']:.10e} ac 1
ve e1 0 dc {op['rf_e1']:.10e} ac 0
vc c2 0 dc {op['rf_c2']:.10e} ac 0
vm vbm 0 dc {op['rf_vbm']:.10e}
vcc vcc 0 dc {{vdd}}
venb enb 0 dc 0
xcore b1 e1 c2 vb2 vbm 0 lna_core
{extra}
.control
set num_threads=1
{control}
.endc
.end
"""


def run_core(folder, header, netlist, kept, op):
    """Admittance matrices of the core at 1 to 40 GHz and the temperature of each device."""
    vb2_lines = []
    for line in kept:
        name, nodes, model, parameters = instance(line)
        if name.lower() != "xcore" and "vb2" in nodes:
            mapped = ["0" if node == "gnd" else node for node in nodes]
            if set(mapped) - {"vb2", "0", "vcc", "enb"}:
                raise BenchError(f"{name} joins vb2 to a net that the core bench does not hold")
            vb2_lines.append(" ".join([name, *mapped, model, *parameters]))
    netlist_text = Path(netlist).read_text()
    devices = [instance(line)[0] for line in subcircuit_lines(netlist_text, "lna_core")
               if instance(line)[2].lower() == "npn13g2"]
    if not devices:
        raise BenchError("lna_core holds no npn13G2")
    temperatures = "\n".join(f"let rise = v(xcore.{name}.t)\necho \"rise_{name.lower()} = $&rise\"" for name in devices)
    # drive the base, the emitter and the collector in turn, one column of Y a run
    runs = []
    for column, (before, driven) in enumerate([(None, "vb"), ("vb", "ve"), ("ve", "vc")], 1):
        if before:
            runs.append(f"alter {before} acmag=0\nalter {driven} acmag=1")
        runs.append("ac lin 40 1G 40G\nlet yb = 0 - i(vb)\nlet ye = 0 - i(ve)\nlet yc = 0 - i(vc)\n"
                    f"wrdata core_y{column}.txt yb ye yc")
    admittance_runs = "\n".join(runs)
    control = f"""op
let ic = 0 - i(vc)
echo "core_ic = $&ic"
let vb2_op = v(vb2)
echo "core_vb2 = $&vb2_op"
{temperatures}
{admittance_runs}"""
    log, used = ngspice(folder, "core", core_deck(header, netlist, vb2_lines, op, control))
    values = spice_batch.printed_values(log, ["core_ic", "core_vb2"] + [f"rise_{name.lower()}" for name in devices])
    admittance = None
    for column in range(3):
        frequency, currents = lna_fit.read_columns(folder / f"core_y{column + 1}.txt", 3, complex_values=True)
        if admittance is None:
            admittance = np.zeros((len(frequency), 3, 3), complex)
        for row in range(3):
            admittance[:, row, column] = currents[row]

    # DC sweep of the pair at the operating temperature of each device, with self-heating off,
    # because the 5 ns thermal time constant leaves the junctions isothermal at 13 GHz.
    def isothermal(match):
        name = instance(match[0])[0].lower()
        return f"{match[0]} selft=0 dtemp={values['rise_' + name]:.6g}"

    cell = re.search(r"(?ims)^\.subckt\s+lna_core\b.*?^\.ends[^\n]*", netlist_text)
    cell_text = re.sub(r"(?im)^x\S*\s.*\bnpn13g2\b.*$", isothermal, cell[0])
    (folder / "lna_core_isothermal.spice").write_text(cell_text + "\n")
    low, high = op["rf_b1"] - 0.06, op["rf_b1"] + 0.04
    control = f"""dc vb {low:.6f} {high:.6f} 0.0005
let ic = 0 - i(vc)
wrdata pair_sweep.txt ic"""
    # The isothermal copy comes first, since ngspice keeps a subcircuit's first definition.
    sweep_deck = core_deck(header, netlist, vb2_lines, op, control).replace(
        f".include {netlist}\n", f".include lna_core_isothermal.spice\n.include {netlist}\n")
    _, used_sweep = ngspice(folder, "pair_sweep", sweep_deck)
    base, (collector,) = lna_fit.read_columns(folder / "pair_sweep.txt", 1)
    return values, frequency, admittance, base - op["rf_e1"], collector, used + used_sweep


def run_passives(folder, header, netlist, kept):
    """Impedance at 13 GHz of each passive of the RF path, one end on ground."""
    lines, names = [], []
    for line in kept:
        name, nodes, model, parameters = instance(line)
        if model.lower() not in PASSIVES:
            continue
        lines.append(f"v_{name} n_{name} 0 dc 0 ac 1")
        lines.append(" ".join([name, f"n_{name}", *["0"] * (len(nodes) - 1), model, *parameters]))
        names.append(name)
    currents = "\n".join(f"let y_{name} = 0 - i(v_{name})" for name in names)
    deck = f"""Dewbeam model bench, passives
.include {header}
.include {netlist}
{chr(10).join(lines)}
.control
set num_threads=1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
{currents}
wrdata passives.txt {' '.join(f'y_{name}' for name in names)}
.endc
.end
"""
    _, used = ngspice(folder, "passives", deck)
    _, admittances = lna_fit.read_columns(folder / "passives.txt", len(names), complex_values=True)
    return {name.lower(): 1 / y[0] for name, y in zip(names, admittances)}, used


def model_parameters(passives, pair, core, op, vdd):
    values = {}
    values["cin"], values["rcin"] = lna_fit.capacitor_values(passives["xcin"], OMEGA)
    values["rchoke"], values["cchoke"] = lna_fit.resistor_values(passives["xrch"], OMEGA)
    values["lb"], values["rlb"] = lna_fit.coil_values(passives["xlb"], OMEGA)
    values["rbus_b"], _ = lna_fit.resistor_values(passives["xrb1"], OMEGA)
    values["rbus_e"], _ = lna_fit.resistor_values(passives["xre1"], OMEGA)
    values["le"], values["rle"] = lna_fit.coil_values(passives["xle"], OMEGA)
    values["lc"], values["rlc"] = lna_fit.coil_values(passives["xlc"], OMEGA)
    values["rp"], values["cp"] = lna_fit.resistor_values(passives["xrp"], OMEGA)
    values["cout"], values["rcout"] = lna_fit.capacitor_values(passives["xcout"], OMEGA)
    values["rout"], values["crout"] = lna_fit.resistor_values(passives["xrout"], OMEGA)
    values["ccore"], values["rccore"] = lna_fit.capacitor_values(passives["xccore"], OMEGA)
    values["rfeed"] = (vdd - op["rf_vcc_core"]) / op["rf_ic"]
    values["ic0"] = op["rf_ic"]
    for name in ("gm", "re") + lna_fit.CORE_FREE:
        values[name] = core[name]
    return values


def model_card(values, corner):
    lines = [f"* dewbeam_lna parameters at {corner}",
             "* Written by model/model_bench.py from transistor runs of the RF path with the drawn core",
             ".model dewbeam_lna_model dewbeam_lna"]
    lines += [f"+ {name}={value:.6e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def compile_model(folder):
    osdi = folder / "dewbeam_lna.osdi"
    compiled = subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not osdi.exists():
        raise BenchError(f"openvaf failed on {SOURCE}; see {folder / 'openvaf.log'}")
    return osdi


def model_s_parameters(folder, osdi, card, vdd, name="model_sp", points="lin 400 0.1G 40G"):
    """S-parameters of the model, as (frequency, s11, s21, s12, s22)."""
    deck = f"""Dewbeam model, S-parameters
.include {card}
vcc vcc 0 dc {vdd}
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
n1 rfin rfout vcc 0 dewbeam_lna_model
.control
pre_osdi {osdi}
set num_threads=1
sp {points}
wrdata {name}.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
"""
    _, used = ngspice(folder, name, deck)
    frequency, parameters = lna_fit.read_columns(folder / f"{name}.txt", 4, complex_values=True)
    return (frequency, *parameters), used


def model_tones(folder, osdi, card, vdd, tones, tone_dbm, name, settle=TONE_SETTLE, span=TONE_SPAN):
    """Output of the model driven by equal tones of the given available power through 50 ohm.

    The run has a fixed largest step and a fixed length. Returns the output resampled on an even
    grid over the last span, and the CPU seconds.
    """
    amplitude = lna_fit.source_amplitude(tone_dbm)
    sources, node = [], "src"
    for k, frequency in enumerate(tones):
        below = "0" if k == len(tones) - 1 else f"tone{k}"
        sources.append(f"vtone{k} {node} {below} dc 0 sin(0 {amplitude:.6e} {frequency:.6e} 0 0 0)")
        node = below
    stop = settle + span
    deck = f"""Dewbeam model, tones
.include {card}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
vcc vcc 0 dc {vdd}
{chr(10).join(sources)}
rsource src rfin 50
rload rfout 0 50
n1 rfin rfout vcc 0 dewbeam_lna_model
.control
pre_osdi {osdi}
set num_threads=1
tran {TONE_STEP:g} {stop:g} {settle - 10 * TONE_STEP:g} {TONE_STEP:g}
wrdata {name}.txt v(rfout)
.endc
.end
"""
    _, used = ngspice(folder, name, deck)
    time_points, (output,) = lna_fit.read_columns(folder / f"{name}.txt", 1)
    grid = settle + np.arange(int(round(span / TONE_STEP))) * TONE_STEP
    return grid, lna_fit.resample(time_points, output, grid), used


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    times = {}

    # run the calibration search
    print(f"model bench at {corner}: calibration search")
    search, times["search"] = run_search(folder, header, netlist)
    print(f"  code {search['search_code']:.0f}, pair current {1e3 * search['search_ic']:.4f} mA, "
          f"drift over the last 20 ns {search['search_drift_pct']:+.4f} %")

    # set the RF path on the search's bias and check its operating point
    print("RF path on the calibrated bias")
    path, kept = rf_path((ROOT / "cells" / "dewbeam.sp").read_text())
    (folder / "rf_path_cell.sp").write_text(path)
    op, times["rf_path"] = run_rf_path(folder, header, netlist, path, search)
    nodes = ("vbm", "vb2", "vcc_core", "b1", "e1", "c2")
    shift = 1e3 * lna_fit.largest_shift({node: op[f"rf_{node}"] for node in nodes},
                                        {node: search[f"search_{node}"] for node in nodes}, nodes)
    sp_shift = 1e3 * abs(op["sp_b1"] - op["rf_b1"])
    print(f"  DAC current {1e3 * op['dac_current']:.5f} mA, pair current {1e3 * op['rf_ic']:.4f} mA, "
          f"largest node shift from the search {shift:.4f} mV, .sp base shift {sp_shift:.4f} mV")
    if shift > OP_SHIFT_LIMIT_MV or sp_shift > OP_SHIFT_LIMIT_MV:
        raise BenchError(f"the RF path's operating point lies {max(shift, sp_shift):.3f} mV from the search's, "
                         f"more than {OP_SHIFT_LIMIT_MV} mV")

    # characterise the core, the pair and the passives
    print("core admittance, pair sweep and passives")
    core_op, frequency, admittance, base_emitter, collector, times["core"] = run_core(folder, header, netlist, kept, op)
    if abs(core_op["core_ic"] / op["rf_ic"] - 1) > 0.01 or abs(core_op["core_vb2"] - op["rf_vb2"]) > 1e-3 * OP_SHIFT_LIMIT_MV:
        raise BenchError(f"the core alone carries {1e3 * core_op['core_ic']:.4f} mA with vb2 at {core_op['core_vb2']:.5f} V, "
                         f"against {1e3 * op['rf_ic']:.4f} mA and {op['rf_vb2']:.5f} V in the RF path")
    pair = lna_fit.pair_coefficients(base_emitter, collector, core_op["core_ic"])
    band = (frequency >= 6e9) & (frequency <= 20e9)
    core, core_error = lna_fit.fit_core(frequency[band], admittance[band], {"gm": pair["gm"], "re": pair["re"]})
    print(f"  gm {pair['gm']:.5f} S, re {pair['re']:.4f} ohm, largest admittance error of the fit {100 * core_error:.2f} %")

    # The model's junction is an exponential, because a bare cubic gained up to 4 dB at tt as the
    # drive rose, where the transistors compress. Its series is held to the cubic fit instead.
    series = {"a2": pair["gm"] ** 2 / (2 * op["rf_ic"]), "a3": pair["gm"] ** 3 / (6 * op["rf_ic"] ** 2)}
    print(f"  cubic fit a2 {pair['a2']:.4g} A/V2, a3 {pair['a3']:.4g} A/V3; "
          f"the model's exponential a2 {series['a2']:.4g} A/V2, a3 {series['a3']:.4g} A/V3")
    for term, value in series.items():
        if abs(value / pair[term] - 1) > SERIES_TOLERANCE:
            raise BenchError(f"the exponential's {term} lies {100 * (value / pair[term] - 1):+.1f} % from the pair's, "
                             f"more than {100 * SERIES_TOLERANCE:.0f} %")
    passives, times["passives"] = run_passives(folder, header, netlist, kept)

    # write the parameters
    values = model_parameters(passives, pair, core, op, vdd)
    card = model_card(values, corner)
    (folder / "dewbeam_lna_params.sp").write_text(card)
    print("model parameters (dewbeam_lna_params.sp)")
    print(card, end="")

    # simulate the model
    print("model runs")
    before = child_seconds()
    osdi = compile_model(folder)
    times["openvaf"] = child_seconds() - before
    card_path = folder / "dewbeam_lna_params.sp"
    (frequency, _, s21, _, _), times["model_sp"] = model_s_parameters(folder, osdi, card_path, vdd)
    model_s21 = lna_fit.s21_db_at(frequency, s21, FREQUENCY)
    grid, output, times["model_tone"] = model_tones(folder, osdi, card_path, vdd, (TONE_LOW, TONE_HIGH), TONE_DBM,
                                                    "model_tone")
    iip3, each, fundamental = lna_fit.iip3_dbm(grid, output, TONE_LOW, TONE_HIGH, TONE_DBM)
    print(f"  two tones of {TONE_DBM:g} dBm: IIP3 {each[0]:.3f} dBm on the lower product, "
          f"{each[1]:.3f} dBm on the upper")

    # report
    error = model_s21 - op["s21_db"]
    (folder / "model_results.json").write_text(json.dumps({
        "corner": corner, "code": search["search_code"], "pair_current": op["rf_ic"],
        "transistor_s21_db": op["s21_db"], "model_s21_db": model_s21, "s21_error_db": error,
        "iip3_dbm": iip3, "iip3_each_dbm": each, "tone_dbm": TONE_DBM, "fundamental_dbm": fundamental,
        "core_fit_error": core_error, "parameters": values}, indent=1) + "\n")

    print("CPU seconds: " + ", ".join(f"{name} {seconds:.2f}" for name, seconds in times.items())
          + f", {sum(times.values()):.1f} in all simulations, {time.process_time():.1f} in Python")
    print(f"transistor_s21_db = {op['s21_db']:.4f}")
    print(f"op_shift_mv = {shift:.4f}")
    print(f"s21_db = {model_s21:.4f}")
    print(f"s21_error_db = {error:.4f}")
    print(f"iip3_dbm = {iip3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError, OSError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)

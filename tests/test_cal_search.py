"""Calibration-search tests on a behavioural stand-in"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Ideal buffer and a stand-in amplifier whose pair current rises 0.1 % a code and
# crosses 100 times iref half a code above the target code.
STAND_IN = """
.param vdd=2.2
.param vddl=1.2
.param target={target}
.param gain={gain}

.subckt sg13g2_buf_1 x a vdd vss
bout y vss v = v(a, vss) > 0.5*v(vdd, vss) ? v(vdd, vss) : 0
rout y x 100
cout x vss 10f
.ends sg13g2_buf_1

.subckt stand_coil a b
l1 a b 100p
.ends stand_coil

.subckt dewbeam rfin rfout iref en_a strobe code0 code1 code2 code3 code4 code5 code6 code7 code8 cmp en_ack vcc vddl gnd
bcode value gnd v = (v(code0) > 0.6) + 2*(v(code1) > 0.6) + 4*(v(code2) > 0.6) + 8*(v(code3) > 0.6)
+ + 16*(v(code4) > 0.6) + 32*(v(code5) > 0.6) + 64*(v(code6) > 0.6) + 128*(v(code7) > 0.6)
+ + 256*(v(code8) > 0.6)
bpair vcc e i = 5m*(1 + {gain}*(v(value) - {target} - 0.5))
rsense e sense 1
xle sense gnd stand_coil
xlb b gnd stand_coil
rb b gnd 1k
bcmp cmp gnd v = v(e, sense) < 5m ? v(vddl) : 0
ren en_ack en_a 1k
.ends dewbeam
"""


def run_cal(tmp_path, target, gain=1e-3, patch=None):
    """Run the cal deck on the stand-in and return ngspice's exit code and output."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    search = (ROOT / "benches" / "search.inc").read_text()
    if patch is not None:
        search = patch(search)
    (tmp_path / "search.inc").write_text(search)
    deck = (ROOT / "benches" / "cal.sp").read_text()
    deck = deck.replace(".include cells/dewbeam.sp\n", STAND_IN.format(target=target, gain=gain))
    deck = deck.replace(".include sg13g2_stdcell.spice\n", "")
    deck = deck.replace("$ROOT/benches/search.inc", str(tmp_path / "search.inc"))
    (tmp_path / "cal.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "cal.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def figure(output, name):
    values = [line.split("=", 1)[1] for line in output.splitlines()
              if line.startswith(name + " =")]
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return float(values[0])


@pytest.mark.parametrize("target", [1, 254, 300, 510])
def test_search_finds_the_target_code(tmp_path, target):
    print(f"searching for code {target}")
    status, output = run_cal(tmp_path, target)
    assert status == 0, output[-2000:]
    assert figure(output, "code") == target


def test_current_error_has_its_sign_and_size(tmp_path):
    print("reading the pair current on the final code")
    status, output = run_cal(tmp_path, 300)
    assert status == 0, output[-2000:]
    # half a code below the crossing at 0.1 % a code
    assert figure(output, "ic_error_pct") == pytest.approx(-0.05, abs=1e-3)
    assert figure(output, "ic_pair_ma") == pytest.approx(4.9975, abs=1e-4)


def test_steeper_current_moves_the_error(tmp_path):
    print("doubling the current per code")
    status, output = run_cal(tmp_path, 300, gain=2e-3)
    assert status == 0, output[-2000:]
    assert figure(output, "ic_error_pct") == pytest.approx(-0.1, abs=1e-3)


def test_late_read_stops_the_run(tmp_path):
    print("applying tests/faults/search_late_stop.patch to a copy of the search")
    patch = (ROOT / "tests" / "faults" / "search_late_stop.patch").read_text()
    old = [line[1:] for line in patch.splitlines() if line.startswith("-") and not line.startswith("---")]
    new = [line[1:] for line in patch.splitlines() if line.startswith("+") and not line.startswith("+++")]
    assert len(old) == 1 and len(new) == 1

    def late(text):
        assert text.count(old[0]) == 1
        return text.replace(old[0], new[0])

    status, output = run_cal(tmp_path, 300, patch=late)
    assert status != 0
    assert "not within 20 ns after" in output
    assert "ic_error_pct =" not in output

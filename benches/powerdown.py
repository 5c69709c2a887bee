#!/usr/bin/env python3
"""Dewbeam power-down bench"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import spice_batch  # noqa: E402

# The analog part and the synthesised logic are simulated in two decks at the same corner, and
# their supply currents add. The logic's 2,100 transistors in the analog deck made each run about
# eight times slower (131 against 16 CPU seconds at tt), and in power-down the two parts meet only
# at static levels: the analog deck prints its cmp and en_ack, which the logic deck holds low.
ANALOG_FIGURES = ["base_max_v", "vce_max_v", "analog_idd_ua", "ramp_excursion_max_v", "analog_output_max_v"]
LOGIC_FIGURES = ["logic_idd_ua", "logic_clock_running_ua", "logic_output_max_v", "logic_rail_gap_max_v"]

# Largest level of an output held low, taken as a rail
LOW_LIMIT_V = 0.05


BenchError = spice_batch.BatchError
printed_values = spice_batch.printed_values


def deck_text(path, includes):
    """A deck with its include lines replaced as given and $ROOT resolved."""
    text = path.read_text()
    for line, replacement in includes.items():
        if text.count(line + "\n") != 1:
            raise BenchError(f"{path.name} no longer has the line '{line}' once")
        text = text.replace(line + "\n", replacement)
    return text.replace("$ROOT", str(ROOT))


def combine(analog, logic):
    """The bench's figures from both decks, once the levels that join them are checked."""
    if analog["analog_output_max_v"] > LOW_LIMIT_V:
        raise BenchError(f"cmp or en_ack reaches {analog['analog_output_max_v']:.3g} V in power-down, "
                         "but the logic deck holds them low")
    if logic["logic_output_max_v"] > LOW_LIMIT_V:
        raise BenchError(f"a logic output reaches {logic['logic_output_max_v']:.3g} V after reset")
    # Leakage of a powered part is never nil: a zero or negative figure is a broken measurement
    for name, values in [("analog_idd_ua", analog), ("logic_idd_ua", logic), ("logic_clock_running_ua", logic)]:
        if values[name] <= 0:
            raise BenchError(f"{name} = {values[name]:.3g}, but a powered part always draws some current")
    figures = dict(analog)
    figures.update(logic)
    figures["idd_ua"] = analog["analog_idd_ua"] + logic["logic_idd_ua"]
    return figures


def main():
    try:
        header = spice_batch.environment("SIGNOFF_HEADER")
        netlist = spice_batch.environment("SIGNOFF_NETLIST")
        folder = Path(spice_batch.environment("SIGNOFF_DIR"))
        kit = Path(spice_batch.environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
        for built in ["cal_logic.sp", "cal_logic_nets.inc"]:
            if not (ROOT / "build" / "rtl" / built).is_file():
                raise BenchError(f"build/rtl/{built} is missing; run make rtl")

        # Simulate the analog part through the supply ramp, a wake-up and a power-down
        print("powerdown: analog part")
        analog_deck = deck_text(ROOT / "benches" / "powerdown.sp", {
            ".include cells/dewbeam.sp": f".include {header}\n.include {netlist}\n.include {ROOT}/cells/dewbeam.sp\n",
            ".include sg13g2_stdcell.spice": "",
        })
        analog = printed_values(spice_batch.run(folder, "analog", analog_deck)[0], ANALOG_FIGURES)

        # Simulate the logic alone, held in power-down
        print("powerdown: synthesised logic")
        logic_deck = deck_text(ROOT / "benches" / "powerdown_logic.sp", {
            ".include sg13g2_stdcell.spice": f".include {header}\n.include {kit / 'sg13g2_stdcell.spice'}\n",
        })
        logic = printed_values(spice_batch.run(folder, "logic", logic_deck)[0], LOGIC_FIGURES)

        figures = combine(analog, logic)
    except BenchError as error:
        print(f"powerdown: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

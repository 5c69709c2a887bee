"""Batch ngspice runs for the command benches, and the values that they print"""

import math
import os
import re
import resource
import subprocess

# A line of an ngspice log that means the run cannot be trusted
BAD_LINE = re.compile(r"(?im)^.*(\berror\b|simulation\(s\) aborted|timestep too small|singular matrix|"
                      r"no such vector|unknown parameter|unable to find).*$")


class BatchError(Exception):
    pass


def environment(name):
    """A variable that signoff sim sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise BatchError(f"{name} is not set; run the bench through signoff sim")
    return value


def child_seconds():
    """CPU seconds used so far by the processes this one started and waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(folder, name, deck):
    """Run one deck in batch mode in folder, and return its log and CPU seconds once it ran clean."""
    (folder / f"{name}.sp").write_text(deck)
    before = child_seconds()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    used = child_seconds() - before
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = BAD_LINE.search(log)
    if result.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit code {result.returncode}"
        raise BatchError(f"ngspice {name}.sp: {reason}; see {folder / (name + '.log')}")
    return log, used


def printed_values(text, names):
    """Values of the lines 'name = number' that ngspice printed, the last of each name."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_][\w().]*)\s*=\s*(\S+)\s*$", text):
        found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name.lower() not in found:
            raise BatchError(f"ngspice printed no value of {name}")
        try:
            values[name] = float(found[name.lower()])
        except ValueError:
            raise BatchError(f"{name} = {found[name.lower()]} is not a number") from None
        if not math.isfinite(values[name]):
            raise BatchError(f"{name} is not finite")
    return values

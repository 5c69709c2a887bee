#!/usr/bin/env python3
"""Block bench runner"""
import argparse
import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
HBT = {"typ": "hbt_typ", "wcs": "hbt_wcs", "bcs": "hbt_bcs"}


def corners(limits=ROOT / "signoff" / "dewbeam.limits.toml"):
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner, overrides=None):
    overrides = overrides or {}
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    models = os.path.expandvars(MODELS)
    lines = [
        f"* block run at {corner['name']}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib {HBT[hbt]}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".temp {overrides.get('temp', corner['temp'])}",
        f".param vdd={overrides.get('vdd', corner['vdd'])}",
    ]
    params = dict(corner.get("params", {}))
    params.update({k: v for k, v in overrides.items() if k not in ("temp", "vdd")})
    for name, value in params.items():
        lines.append(f".param {name}={value}")
    return "\n".join(lines) + "\n"


def run(deck, corner_name, overrides=None, folder=None):
    table = corners()
    if corner_name not in table:
        raise SystemExit(f"unknown corner {corner_name}")
    deck = pathlib.Path(deck).resolve()
    tag = corner_name + "".join(f"_{k}{v}" for k, v in (overrides or {}).items())
    folder = pathlib.Path(folder or ROOT / "build" / "blocks" / deck.stem / tag)
    folder.mkdir(parents=True, exist_ok=True)
    text = deck.read_text().splitlines(keepends=True)

    # keep the title line first
    body = text[0] + header(table[corner_name], overrides) + "".join(text[1:])
    body = body.replace("$ROOT", str(ROOT))
    (folder / "run.sp").write_text(body)
    shutil.copy(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    print(f"running {deck.name} at {tag} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], help="name=value, e.g. vdd=2.3 or temp=85")
    args = parser.parse_args()
    overrides = dict(item.split("=", 1) for item in args.set)
    code, log = run(args.deck, args.corner, overrides)
    sys.stdout.write(log)
    if code != 0 or "error" in log.lower() and "simulation interrupted" in log.lower():
        sys.exit(1)


if __name__ == "__main__":
    main()

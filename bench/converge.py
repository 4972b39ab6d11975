#!/usr/bin/env python3
"""Convergence run: each whole-driver bench at tt with a four times smaller maximum step."""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "converge"
BENCHES = ("dc_load", "dc_rest", "tone_50mw", "tone_400mw", "driver_gate", "supply_loss", "overload")
STEP = re.compile(r"^\.param max_step = (\d+(?:\.\d+)?)n$", re.M)


def fine_deck(name):
    """Copy a bench deck with its maximum step divided by four."""
    text = (ROOT / "bench" / f"{name}.sp").read_text()
    match = STEP.search(text)
    if not match:
        sys.exit(f"converge: bench/{name}.sp has no '.param max_step = Nn' line")
    step = float(match.group(1)) / 4
    text = STEP.sub(f".param max_step = {step:g}n", text)
    text = text.replace(".include harness.spice", ".include ../../bench/harness.spice")
    path = OUT / f"{name}.sp"
    path.write_text(text)
    return path


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    with open(ROOT / "signoff" / "ketlev.toml", "rb") as stream:
        benches = {bench["name"]: bench for bench in tomllib.load(stream)["bench"]}
    lines = ['include = "signoff/ketlev.toml"']
    for name in BENCHES:
        deck = fine_deck(name)
        print(f"converge: {deck.relative_to(ROOT)}", file=sys.stderr)
        lines += ["", "[[bench]]", f'name = "{name}_fine"', f'deck = "{deck.relative_to(ROOT)}"',
                  f"minutes = {4 * benches[name]['minutes']}"]
        if "post" in benches[name]:
            lines.append(f"post = {benches[name]['post']!r}".replace("'", '"'))
    # Run the step at both ends of the PVDD range, as tone_50mw's rows do
    lines += ["", "[[spec]]", 'name = "overshoot_fine"', 'figure = "tone_50mw_fine.overshoot_pct"',
              'about = "Small-step overshoot with the maximum step divided by four"', "at = {pvdd = [3.0, 5.5]}",
              "stretch = true"]
    config = OUT / "converge.toml"
    config.write_text("\n".join(lines) + "\n")
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *(f"{name}_fine" for name in BENCHES),
               "--corner", "tt", "--samples", "0", "--out", "build/converge/runs", *sys.argv[1:]]
    print("converge: " + " ".join(command), file=sys.stderr)
    return subprocess.call(command, cwd=ROOT)


if __name__ == "__main__":
    sys.exit(main())

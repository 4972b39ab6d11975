#!/usr/bin/env python3
"""Write the ngspice lines that find the largest gate voltage of every g5v0d10v5 device of a deck.

The script reads a bench deck, follows its .include lines, flattens every subcircuit instance
down to the kit's devices, and keeps each g5v0d10v5 transistor (drain, gate, source, body) with
its nets as ngspice names them in the flattened circuit (xdut.xleg_p.mid). It writes two files:

  SAVE   .save lines for every net that a gate, source or body of such a device sits on
  CHECK  control lines that give gate_max, the largest |V(gate) - V(source)| or |V(gate) - V(body)|
         over all of them while the deck's vector gate_window is 1, and gate_worst, the device
         and the pair that set it

The deck includes SAVE among its netlist lines and CHECK in its .control section after the run.
A subcircuit that is neither defined in the deck's files nor one of the kit's cells is an error.
"""

import argparse
import os
import sys

KIT_PREFIXES = ("sky130_fd_pr__", "sky130_fd_sc_hd__")
STRESSED = "g5v0d10v5"


def read_lines(path, seen=None, skip=()):
    """Logical lines of a deck and its includes, continuations joined and comments dropped.

    Includes named in skip (the files this script writes) are not read.
    """
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        return []
    seen.add(real)
    lines = []
    with open(path) as handle:
        for raw in handle:
            text = raw.split(";", 1)[0].rstrip()
            stripped = text.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+"):
                if lines:
                    lines[-1] = lines[-1] + " " + stripped[1:].strip()
                continue
            if stripped.lower().startswith(".include"):
                name = stripped.split(None, 1)[1].strip().strip("\"'")
                included = os.path.join(os.path.dirname(path), name)
                if os.path.realpath(included) not in skip:
                    lines.extend(read_lines(included, seen, skip))
                continue
            lines.append(stripped)
    return lines


def parse(lines):
    """Top-level instance lines and subcircuit definitions (ports, instance lines)."""
    top, subckts, current = [], {}, None
    in_control = False
    for line in lines:
        word = line.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word == ".subckt":
            fields = line.split()
            current = fields[1].lower()
            subckts[current] = ([f.lower() for f in fields[2:] if "=" not in f], [])
        elif word == ".ends":
            current = None
        elif word.startswith("x"):
            (subckts[current][1] if current else top).append(line)
    return top, subckts


def flatten(instances, subckts, prefix, netmap, devices):
    """Add each stressed device under these instance lines to devices, with flattened net names."""
    for line in instances:
        fields = [f for f in line.split() if "=" not in f]
        name, nets, cell = fields[0].lower(), [f.lower() for f in fields[1:-1]], fields[-1].lower()
        path = f"{prefix}{name}"

        def resolve(net):
            if net in netmap:
                return netmap[net]
            if net in ("0", "gnd"):
                return "0"
            return f"{prefix}{net}" if prefix else net

        if cell in subckts:
            ports, body = subckts[cell]
            if len(ports) != len(nets):
                raise SystemExit(f"gate_stress: {path} gives {len(nets)} nets to {cell}, which has {len(ports)} ports")
            inner = {port: resolve(net) for port, net in zip(ports, nets)}
            flatten(body, subckts, f"{path}.", inner, devices)
        elif cell.startswith(KIT_PREFIXES):
            if STRESSED in cell:
                if len(nets) != 4:
                    raise SystemExit(f"gate_stress: {path} ({cell}) has {len(nets)} terminals, not 4")
                drain, gate, source, body = (resolve(net) for net in nets)
                devices.append((path, gate, source, body))
        else:
            raise SystemExit(f"gate_stress: {path} uses {cell}, which is neither defined nor a kit cell")


def vector(net):
    return "0" if net == "0" else f"v({net})"


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("deck")
    parser.add_argument("save")
    parser.add_argument("check")
    parser.add_argument("--cells", nargs="*", default=[],
                        help="netlists of the cells that the sign-off supplies to the deck (ip/*.spice)")
    args = parser.parse_args()

    skip = {os.path.realpath(args.save), os.path.realpath(args.check)}
    top, subckts = parse(read_lines(args.deck, skip=skip))
    for cells in args.cells:
        for name, definition in parse(read_lines(cells))[1].items():
            subckts.setdefault(name, definition)
    devices = []
    flatten(top, subckts, "", {}, devices)
    if not devices:
        raise SystemExit(f"gate_stress: {args.deck} has no {STRESSED} device")

    pairs = {}
    for path, gate, source, body in devices:
        for kind, other in (("gate-source", source), ("gate-body", body)):
            if other == gate:
                continue
            key = tuple(sorted((gate, other)))
            pairs.setdefault(key, f"{path}:{kind}")
    nets = sorted({net for key in pairs for net in key if net != "0"})

    deck = os.path.relpath(args.deck)
    header = [f"* Generated by tools/gate_stress.py from {deck} and the cells under ip/ (make stress); do not edit.",
              f"* {len(devices)} g5v0d10v5 devices, {len(pairs)} gate-source and gate-body node pairs."]
    with open(args.save, "w") as handle:
        handle.write("\n".join(header) + "\n")
        for start in range(0, len(nets), 8):
            handle.write(".save " + " ".join(vector(net) for net in nets[start:start + 8]) + "\n")
    with open(args.check, "w") as handle:
        handle.write("\n".join(header) + "\n")
        handle.write("* Each pair is read while gate_window is 1; the first device on a pair names it.\n")
        handle.write("let gate_max = 0\nset gate_worst = none\n")
        for (first, second), label in sorted(pairs.items()):
            handle.write(f"let gate_pair = vecmax(abs({vector(first)}-{vector(second)})*gate_window)\n")
            handle.write(f"if gate_pair > gate_max\nlet gate_max = gate_pair\nset gate_worst = {label}\nend\n")
    print(f"gate_stress: {len(devices)} devices, {len(pairs)} pairs, {len(nets)} nets from {deck}")


if __name__ == "__main__":
    sys.exit(main())

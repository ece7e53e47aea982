#!/usr/bin/env python3
# ============================================================================
# merge_pass.py  Pass array's extraction with its fingers merged
# ============================================================================
"""Write Magic's extraction of boglet_pass with its fingers replaced by the
schematic's devices.

    python3 layout/merge_pass.py EXTRACTED SCHEMATIC OUTPUT

Every capacitor, resistor and net of the extraction is kept. The fingers
become as many devices as the schematic has, each with an equal share of
the drawn width, fingers and junction areas and perimeters, with the drain
side of each finger summed on vout and the source side on vin.
"""

import re
import sys
from pathlib import Path

MODEL     = "sky130_fd_pr__pfet_01v8"
GATE      = "gate"
CHANNEL   = {"vin", "vout"}
BULK      = "vin"
TOLERANCE = 0.01
JUNCTION  = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(words, where):
    values = {}
    for word in words:
        if "=" not in word:
            raise MergeError(f"{where}: '{word}' is not a parameter")
        key, value = word.split("=", 1)
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise MergeError(f"{where}: {key}={value} is not a number") from None
    return values


def schematic_devices(path):
    """The schematic's devices: (name, terminals, parameters)."""
    devices = []
    for line in logical_lines(Path(path).read_text()):
        if not line or line[0] not in "xX":
            continue
        words = line.split()
        name, *rest = words
        split = next((k for k, word in enumerate(rest) if "=" in word), len(rest))
        terminals, model = rest[:split - 1], rest[split - 1]
        if model != MODEL:
            raise MergeError(f"{path}: {name} is a {model}, not a {MODEL}")
        values = parameters(rest[split:], f"{path}: {name}")
        values.setdefault("nf", 1)
        devices.append((name, terminals, values))
    if not devices:
        raise MergeError(f"{path}: no {MODEL} devices")
    lengths = {values["l"] for _, _, values in devices}
    if len(lengths) != 1:
        raise MergeError(f"{path}: the devices differ in l: {sorted(lengths)}")
    return devices


def merge(extracted, schematic):
    """The merged netlist as text."""
    devices = schematic_devices(schematic)
    length = devices[0][2]["l"]
    width = sum(values["w"] for _, _, values in devices)
    kept, fingers = [], []
    totals = dict.fromkeys(("w",) + tuple(f"{side}_{key}" for side in ("vout", "vin") for key in ("a", "p")), 0.0)
    header = None
    for line in logical_lines(Path(extracted).read_text()):
        if line.lower().startswith(".subckt"):
            header = line
        if not line or line[0] not in "xXmM":
            kept.append(line)
            continue
        words = line.split()
        name = words[0]
        split = next((k for k, word in enumerate(words) if "=" in word), len(words))
        if split != 6:
            raise MergeError(f"{extracted}: {name} is not a four-terminal device: {line}")
        drain, gate, source, bulk, model = words[1:6]
        values = parameters(words[6:], f"{extracted}: {name}")
        if model != MODEL:
            raise MergeError(f"{extracted}: {name} is a {model}; only {MODEL} fingers are expected")
        if gate != GATE or bulk != BULK or {drain, source} != CHANNEL:
            raise MergeError(f"{extracted}: {name} has terminals {drain} {gate} {source} {bulk}; "
                             f"a finger must join vin and vout, with its gate on {GATE} and bulk on {BULK}")
        unknown = set(values) - {"w", "l", *JUNCTION}
        if unknown:
            raise MergeError(f"{extracted}: {name} has parameters that are not merged: {sorted(unknown)}")
        if missing := {"w", "l", *JUNCTION} - set(values):
            raise MergeError(f"{extracted}: {name} lacks {sorted(missing)}")
        if abs(values["l"] - length) > 1e-6:
            raise MergeError(f"{extracted}: {name} has l={values['l']:g}, the schematic l={length:g}")
        totals["w"] += values["w"]
        drain_side, source_side = ("d", "s") if drain == "vout" else ("s", "d")
        totals["vout_a"] += values[f"a{drain_side}"]
        totals["vout_p"] += values[f"p{drain_side}"]
        totals["vin_a"] += values[f"a{source_side}"]
        totals["vin_p"] += values[f"p{source_side}"]
        fingers.append(name)
    if header is None:
        raise MergeError(f"{extracted}: no .subckt line")
    if not fingers:
        raise MergeError(f"{extracted}: no {MODEL} fingers")
    if abs(totals["w"] - width) > TOLERANCE * width:
        raise MergeError(f"{extracted}: the fingers add up to w={totals['w']:g}, the schematic to w={width:g}, "
                         f"more than {TOLERANCE:.0%} apart")
    count = len(devices)
    if len(fingers) % count:
        raise MergeError(f"{extracted}: {len(fingers)} fingers do not split evenly over {count} devices")
    share = {key: value / count for key, value in totals.items()}
    merged = [f"{name} vout {GATE} vin {BULK} {MODEL} w={share['w']:.6g} l={length:g} nf={len(fingers) // count} "
              f"ad={share['vout_a']:.6g} as={share['vin_a']:.6g} pd={share['vout_p']:.6g} ps={share['vin_p']:.6g}"
              for name, _, _ in devices]
    place = kept.index(header) + 1
    note = f"* {len(fingers)} fingers of the extraction merged into {count} devices by layout/merge_pass.py"
    return "\n".join(kept[:place] + [note] + merged + kept[place:]) + "\n"


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        text = merge(argv[1], argv[2])
    except (MergeError, OSError) as error:
        print(f"merge_pass: {error}", file=sys.stderr)
        return 1
    Path(argv[3]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[3]).write_text(text)
    print(f"wrote {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

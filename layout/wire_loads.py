# ============================================================================
# wire_loads.py  Wiring between the leaves, from the macro's extraction
# ============================================================================
# Sums the extracted capacitance between each pair of the macro's nets in
# its flat extraction and subtracts what the leaves' own extractions hold,
# which leaves the wiring that the macro adds. circuit/boglet.sp keeps the
# result as wire loads.

import itertools
import re
import sys
from collections import defaultdict

NETS = ("vin", "vss", "vref", "vout", "gate", "fb")
# each leaf's ports, named as the macro's nets
LEAVES = {
    "boglet_core": ("vin", "vss", "vref", "fb", "gate", "vout"),
    "boglet_pass": ("vin", "gate", "vout"),
    "boglet_divider": ("vout", "fb", "vss"),
    "boglet_cap": ("vout", "vss"),
}
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def value(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([afpn]?)", text.lower())
    if not match:
        raise ValueError(f"capacitance {text!r} not understood")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def capacitances(path, rename=None):
    # (net, net) -> farads, for capacitors between two named nets; a net
    # the map does not hold counts as inside a leaf and is left out
    pairs = defaultdict(float)
    count = 0
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0][0] in "cC" or len(fields) < 4:
                continue
            count += 1
            a, b = fields[1], fields[2]
            if rename is not None:
                a, b = rename.get(a), rename.get(b)
            if a in NETS and b in NETS and a != b:
                pairs[tuple(sorted((a, b)))] += value(fields[3])
    if count == 0:
        raise ValueError(f"{path}: no capacitor found")
    return pairs


def main(macro, leaves):
    total = capacitances(macro)
    inside = defaultdict(float)
    for cell, path in leaves.items():
        rename = {port: port for port in LEAVES[cell]}
        for pair, farads in capacitances(path, rename).items():
            inside[pair] += farads
    print(f"{'nets':<12} {'macro fF':>10} {'leaves fF':>10} {'wiring fF':>10}")
    for pair in itertools.combinations(sorted(NETS), 2):
        if total[pair] == 0 and inside[pair] == 0:
            continue
        wiring = total[pair] - inside[pair]
        print(f"{'-'.join(pair):<12} {total[pair] * 1e15:10.2f} "
              f"{inside[pair] * 1e15:10.2f} {wiring * 1e15:10.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit("usage: wire_loads.py MACRO.spice CORE.spice PASS.spice "
                 "DIVIDER.spice CAP.spice")
    main(sys.argv[1], dict(zip(LEAVES, sys.argv[2:])))

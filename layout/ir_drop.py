# ============================================================================
# ir_drop.py  Supply and gate IR drops of the drawn core
# ============================================================================
# Usage: ir_drop.py LAYOUT.gds FOLDER  (run by `make ir-drop`, needs KLayout's
# Python module, Magic and ngspice)
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(subprocess.run(["sh", "-c", "echo $PDK_ROOT"], capture_output=True, text=True).stdout.strip()) / "sky130A"
NETS = ("vss", "vin", "vout", "gate")
BLOCKS = {"xamp": "boglet_error_amp", "xbias": "boglet_bias", "xboost": "boglet_boost", "xstart": "boglet_startup"}
PREFIX = {"a": "xamp", "b": "xbias", "x": "xboost", "s": "xstart"}
GROUP = {"a": "amplifier", "b": "reference and sensor", "x": "boost", "s": "start-up"}
BLEEDER = 2.22e-3    # peak at the ss_passives_low crossing
PULLDOWN = 1.07e-3   # xn16 saturated, gate at 1.95 V, ff, -40 C

# ============================================================================
# Resistance extraction
# ============================================================================
# The flattened layout, every net with its resistance network (Magic's
# extresist, no threshold), as Magic writes it in flat.res.ext.

EXTRACT = """drc off
gds read {gds}
load boglet_core
select top cell
expand
flatten flat
load flat
select top cell
extract do local
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
quit -noprompt
"""


def extract(gds, folder):
    (folder / "extract.tcl").write_text(EXTRACT.format(gds=gds.resolve()))
    rc = PDK / "libs.tech" / "magic" / "sky130A.magicrc"
    with open(folder / "extract.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    path = folder / "flat.res.ext"
    if not path.exists():
        sys.exit(f"ir_drop: Magic wrote no {path}; see {folder}/extract.log")
    scale = 0.005  # um per unit of Magic's internal grid, as the GDS was read
    nodes, resistors, devices = {}, [], []
    for line in path.read_text().splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] == "rnode":
            nodes[f[1].strip('"')] = (int(f[4]) * scale, int(f[5]) * scale)
        elif f[0] == "resist":
            resistors.append((f[1].strip('"'), f[2].strip('"'), float(f[3])))
        elif f[0] == "device":
            terms = re.findall(r'"([^"]+)"', line)
            devices.append((f[1], f[2], int(f[3]) * scale, int(f[4]) * scale, terms))
    return nodes, resistors, devices


# ============================================================================
# Operating point
# ============================================================================
# Every core device's current in the whole regulator at 10 mA, tt, 1.85 V,
# read at the end of a 120 us start-up (an operating point alone can fall
# into the reference's zero-current state).

OP = """* core device currents at 10 mA, tt
.lib "{pdk}/libs.tech/ngspice/sky130.lib.spice" tt
.temp 27
{includes}
vsupply vbuck 0 pwl(0 0 10u 1.85)
rbuck   vbuck vin 0.5
vrefsrc vrefsrc 0 0.9
rref    vrefsrc vref 10k
vload   vout nload 0
iload   nload 0 pwl(0 0 10u 0 11u 10m)
xdut vin 0 vref vout boglet
.save v(vout) {saves}
.control
set num_threads=1
option method=gear
tran 20n 120u 0 50n
{prints}
.endc
.end
"""


def schematic():
    """{device: (drain net, source net, model)} with the core's port names for supplies."""
    found = {}
    for block, cell in BLOCKS.items():
        for line in (ROOT / "circuit" / f"{cell}.sp").read_text().splitlines():
            f = line.split()
            if f and f[0].lower().startswith("x") and "fet_01v8" in line:
                d, s = ("gate" if n == "out" else n for n in (f[1], f[3]))
                found[f"{block}.{f[0]}"] = (d, s, next(w for w in f if w.startswith("sky130_fd_pr__")))
    return found


def currents(devices, folder):
    files = ["boglet_core", *BLOCKS.values(), "boglet_pass", "boglet_divider", "boglet_cap", "boglet"]
    includes = "\n".join(f".include {ROOT / 'circuit' / name}.sp" for name in files)
    vectors = {name: f"@m.xdut.xloop.xcore.{name}.m{model}[id]" for name, (d, s, model) in devices.items()}
    prints = "\n".join(f"let tmp = {v}\nlet last = tmp[length(tmp)-1]\necho CUR {name} $&last"
                       for name, v in vectors.items())
    (folder / "op.sp").write_text(OP.format(pdk=PDK, includes=includes, saves=" ".join(vectors.values()), prints=prints))
    spinit = PDK / "libs.tech" / "ngspice" / "spinit"
    (folder / ".spiceinit").write_text(spinit.read_text())
    out = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True).stdout
    (folder / "op.log").write_text(out)
    found = {f[1]: abs(float(f[2])) for f in (line.split() for line in out.splitlines()) if f[:1] == ["CUR"]}
    if set(found) != set(devices):
        sys.exit(f"ir_drop: the operating point lacks {sorted(set(devices) - set(found))[:5]}; see {folder}/op.log")
    return found


# ============================================================================
# Drops
# ============================================================================


def net(node):
    return node.split(".")[0]


def spice(node):
    return "n_" + re.sub(r"[^A-Za-z0-9]", "_", node).lower()


def solve(nodes, resistors, injected, folder):
    """Voltage of every node of the four nets against its pin, from ngspice."""
    lines = ["* resistance of vss, vin, vout and gate, pins at 0 V"]
    lines += [f"r{k} {spice(a)} {spice(b)} {r}" for k, (a, b, r) in enumerate(resistors)
              if net(a) in NETS and net(b) in NETS and r > 0]
    kept = [n for n in nodes if net(n) in NETS]
    lines += [f"rleak{k} {spice(n)} 0 1e12" for k, n in enumerate(kept)]
    lines += [f"vpin_{n} {spice(n)} 0 0" for n in NETS]
    lines += [f"i{k} 0 {spice(n)} {amps:.6e}" for k, (n, amps) in enumerate(sorted(injected.items())) if amps]
    lines += [".control", "set num_threads=1", "op", "print all > drops.out", ".endc", ".end"]
    folder.mkdir(exist_ok=True)
    (folder / "drops.sp").write_text("\n".join(lines) + "\n")
    subprocess.run(["ngspice", "-b", "drops.sp"], cwd=folder, capture_output=True, check=True)
    volts = dict((f[0].strip(), float(f[1])) for f in (line.split("=") for line in
                 (folder / "drops.out").read_text().splitlines()) if len(f) == 2)
    return {n: volts[spice(n)] for n in kept if spice(n) in volts}


def main(gds, folder):
    folder.mkdir(parents=True, exist_ok=True)
    nodes, resistors, devices = extract(gds, folder)
    netlist = schematic()
    amps = currents(netlist, folder)

    # each extracted device in the instance that holds it
    layout = db.Layout()
    layout.read(str(gds))
    boxes = [(inst.property(61), inst.bbox().to_dtype(layout.dbu)) for inst in layout.top_cell().each_inst()]
    whole = layout.top_cell().dbbox()
    if not all(whole.contains(db.DPoint(*xy)) for xy in nodes.values()):
        sys.exit("ir_drop: the extraction's nodes lie outside the layout; its grid is not 5 nm")

    def instance(x, y):
        inside = [(box.area(), name, box) for name, box in boxes if box.contains(db.DPoint(x, y))]
        return min(inside, key=lambda item: item[0])[1:] if inside else (None, None)

    def name_of(inst):
        block, rest = inst.split("_", 1)
        base = re.sub(r"_\d+$", "", rest)
        for name in (f"{PREFIX[block]}.{base}", f"{PREFIX[block]}.{base[:-1]}"):
            if name in netlist or base.startswith("xr"):
                return name
        return None  # a dummy or a capacitor

    placed, units = [], defaultdict(int)
    for kind, model, x, y, terms in devices:
        inst, box = instance(x, y)
        name = name_of(inst) if inst else None
        placed.append((kind, model, terms, inst, box, name))
        units[name] += 1

    def injections(case):
        into = defaultdict(float)
        for kind, model, terms, inst, box, name in placed:
            if kind == "rsubckt" and name == "xbias.xr1":
                for node in terms[2:]:
                    if net(node) == "vss":
                        into[node] += case.get("xbias.xn2", amps["xbias.xn2"])
            if kind != "msubckt" or name not in netlist:
                continue
            d, s, _ = netlist[name]
            share = case.get(name, amps[name]) / units[name]
            for node in terms[2:]:
                if net(node) in NETS and d != s:
                    into[node] += share if (net(node) == s) == ("nfet" in model) else -share
        return into

    # The tie of a terminal is where its metal leaves the device: the inner
    # end of each resistor that crosses the instance's box. Nodes deeper in
    # are the diffusion and contacts, whose drop is the device's own.
    around = defaultdict(list)
    for a, b, r in resistors:
        around[a].append(b)
        around[b].append(a)

    def ties(node, box):
        seen, todo, out = {node}, [node], set()
        while todo:
            here = todo.pop()
            for other in around[here]:
                if other not in nodes:
                    continue
                if not box.contains(db.DPoint(*nodes[other])):
                    out.add(here)
                elif other not in seen:
                    seen.add(other)
                    todo.append(other)
        return out

    cases = [
        ("operating point alone", {}),
        ("bleeder alone", {name: 0.0 for name in amps} | {"xboost.xn42": BLEEDER}),
        ("bleeder with the operating point", {"xboost.xn42": BLEEDER, "xboost.xn43": BLEEDER / 50}
         | {f"xamp.{d}": amps[f"xamp.{d}"] + BLEEDER / 100 for d in ("xn1", "xn2", "xp1", "xp2")}),
        ("pull-down with the operating point", {"xboost.xn16": PULLDOWN}),
    ]
    print(f"{'case':36s} {'net':5s} {'group':22s} {'mA':>8s} {'tie mV':>8s}  at")
    for title, case in cases:
        injected = injections(case)
        volts = solve(nodes, resistors, injected, folder / re.sub(r"\W+", "_", title))
        for netname in NETS:
            total = sum(a for n, a in injected.items() if net(n) == netname)
            worst = {}
            for kind, model, terms, inst, box, name in placed:
                if not inst:
                    continue
                group = "capacitor plates" if kind == "csubckt" else GROUP[inst[0]]
                for node in terms[1:]:
                    if net(node) != netname:
                        continue
                    for tie in ties(node, box):
                        v = volts.get(tie, 0.0)
                        if group not in worst or abs(v) > abs(worst[group][0]):
                            worst[group] = (v, inst, nodes[tie])
            for group, (v, inst, (x, y)) in sorted(worst.items()):
                print(f"{title:36s} {netname:5s} {group:22s} {total * 1e3:+8.4f} {v * 1e3:+8.3f}  "
                      f"{inst} ({x:.1f}, {y:.1f})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: ir_drop.py LAYOUT.gds FOLDER")
    main(Path(sys.argv[1]), Path(sys.argv[2]))

# ============================================================================
# cap_resistance.py  Strap resistance of the output capacitor's layout
# ============================================================================
import pathlib
import re
import subprocess
import sys

import klayout.db as db

# sheet and cut resistances of the kit's Magic extraction rules
PIXEL_UM = 1.0
SHEET_OHM = {"m3": 0.047, "m4": 0.047, "m5": 0.029}
CUT_OHM = {"via3": 3.41, "via4": 0.38}
CUT_UM2 = {"via3": 0.2 * 0.2, "via4": 0.8 * 0.8}
GDS_LAYERS = {"m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
              "via4": (71, 44), "m5": (72, 20), "capm": (89, 44)}
BUS_UM = 11.0

# net: pin layer, plate layer, and a node of the other net to hold at 0 V
NETS = {"vss": ("m4", "m3", "m5"), "vout": ("m5", "m4", "m4")}


def raster(layout, cell):
    regions = {name: db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()
               for name, pair in GDS_LAYERS.items()}
    box = cell.bbox()
    step = int(round(PIXEL_UM / layout.dbu))
    nx = box.width() // step + 1
    ny = box.height() // step + 1
    origin = db.Point(box.left, box.bottom)
    full = float(step * step)

    def covered(region):
        area = region.rasterize(origin, db.Vector(step, step), nx, ny)
        return [[area[j][i] / full for i in range(nx)] for j in range(ny)]

    # via3 on capm joins the top plate to metal4, not metal3
    cover = {name: covered(regions[name]) for name in ("m3", "m4", "m5", "via4")}
    cover["via3"] = covered(regions["via3"] - regions["capm"])
    units = [((p.bbox().center().x - box.left) // step, (p.bbox().center().y - box.bottom) // step)
             for p in regions["capm"].each()]
    return cover, units, nx, ny


def network(cover, nx, ny):
    lines = []

    def metal(layer, i, j):
        return cover[layer][j][i] > 0.5

    def resistor(a, b, ohm):
        lines.append(f"r{len(lines)} {a} {b} {ohm:.6g}")

    for layer in ("m3", "m4", "m5"):
        for j in range(ny):
            for i in range(nx):
                if not metal(layer, i, j):
                    continue
                if i + 1 < nx and metal(layer, i + 1, j):
                    resistor(f"{layer}_{i}_{j}", f"{layer}_{i + 1}_{j}", SHEET_OHM[layer])
                if j + 1 < ny and metal(layer, i, j + 1):
                    resistor(f"{layer}_{i}_{j}", f"{layer}_{i}_{j + 1}", SHEET_OHM[layer])
    for via, lower, upper in (("via3", "m3", "m4"), ("via4", "m4", "m5")):
        for j in range(ny):
            for i in range(nx):
                cuts = cover[via][j][i] * PIXEL_UM ** 2 / CUT_UM2[via]
                if cuts > 0.01 and metal(lower, i, j) and metal(upper, i, j):
                    resistor(f"{lower}_{i}_{j}", f"{upper}_{i}_{j}", CUT_OHM[via] / cuts)
    return lines, metal


def deck(net, ground, other, plate, loads, probes):
    lines = [f"* {net} strap resistance", ".include grid.inc", f"vother {other} 0 0"]
    lines += [f"vpin{k} {node} 0 0" for k, node in enumerate(ground)]
    lines += [f"iunit{k} 0 {plate}_{i}_{j} {amps:.6g}" for k, ((i, j), amps) in enumerate(loads)]
    lines += [".control", "set num_threads=1", "option klu", "op"]
    lines += [f"print v({plate}_{i}_{j})" for i, j in probes]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(gds, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.read(gds)
    cover, units, nx, ny = raster(layout, layout.top_cell())
    if len(units) != 110:
        sys.exit(f"cap_resistance: {len(units)} capacitor units found, expected 110")
    lines, metal = network(cover, nx, ny)
    (folder / "grid.inc").write_text("\n".join(lines) + "\n")
    far = max(units)
    print(f"{len(lines)} resistors on a {PIXEL_UM:g} um raster; farthest unit at {far} um")
    print(f"{'net':5} {'pin joined':12} {'farthest unit':>16} {'worst unit, 1 A spread':>24}")
    for net, (pin, plate, other_layer) in NETS.items():
        cells = [(i, j) for j in range(ny) for i in range(nx)
                 if metal(pin, i, j) and i * PIXEL_UM < BUS_UM]
        rows = sorted({j for _, j in cells})
        middle = min(cells, key=lambda c: abs(c[1] - rows[len(rows) // 2]) + abs(c[0] - 5))
        corner = min(cells, key=lambda c: c[1] + abs(c[0] - 5))
        other = f"{other_layer}_{middle[0]}_{middle[1]}"
        cases = {"along the edge": [c for c in cells if c[0] == 5], "at the middle": [middle],
                 "at the corner": [corner]}
        for case, ground in cases.items():
            nodes = [f"{pin}_{i}_{j}" for i, j in ground]
            figures = []
            for name, loads, probes in (("far", [(far, 1.0)], [far]),
                                        ("spread", [(u, 1.0 / len(units)) for u in units], units)):
                path = folder / f"{net}_{case.split()[-1]}_{name}.cir"
                path.write_text(deck(net, nodes, other, plate, loads, probes))
                run = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                     capture_output=True, text=True, timeout=600)
                (folder / (path.stem + ".log")).write_text(run.stdout + run.stderr)
                values = [float(v) for v in re.findall(r"^v\([^)]*\) = (\S+)", run.stdout, re.M)]
                if run.returncode != 0 or len(values) != len(probes):
                    sys.exit(f"cap_resistance: {path.name} failed, see {path.stem}.log")
                figures.append(max(values))
            print(f"{net:5} {case:14} {figures[0] * 1e3:12.0f} mOhm {figures[1] * 1e3:16.0f} mV/A")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

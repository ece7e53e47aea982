# ============================================================================
# bench.py  Model bench: characterise, fit, compile, compare
# ============================================================================

import math
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np

from meas import op, psr, sensor, wrdata
from meas.errors import DataError, MeasureError
from model import fit

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "boglet.va"
PSR_DECK = ROOT / "bench" / "psr.sp"
OPERATING_DECK = ROOT / "bench" / "model" / "operating.sp"
BLOCKS_DECK = ROOT / "bench" / "model" / "blocks.sp"
TOP = ROOT / "circuit" / "boglet.sp"

LOADS = ("10u", "100u", "1m", "10m")
FULL_LOAD = "10m"
FREQUENCY = 50e3
OMEGA = 2 * math.pi * FREQUENCY
GATE_PROBE = "v(xdut.xloop.gate)"
FB_PROBE = "v(xdut.fb)"
AC_SOURCES = ("vin", "vout", "vgate", "vfb")
SWEEP = "ac dec 10 10k 10meg"
POLE_LIMIT = 3e6          # Hz, top of the loop buffer's single-pole fits
SUPPLY_POLE_LIMIT = 0.5e6  # Hz, and of the supply buffer's, below the mirror's pole
TIMEOUT = 600


class BenchError(MeasureError):
    pass


# ----------------------------------------------------------------- running
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    run = pathlib.Path(os.environ["SIGNOFF_DIR"])
    if not run.is_dir():
        raise BenchError(f"SIGNOFF_DIR {run} is not a folder")
    return {"dir": run, "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "temp": float(os.environ["SIGNOFF_TEMP"])}


def body(path):
    # The deck without its title line and its includes of project circuits
    lines = pathlib.Path(path).read_text().splitlines()
    keep = [line for line in lines[1:]
            if not re.match(r"\s*\.include\s+\S*circuit/", line, re.I)]
    return "\n".join(keep) + "\n"


def write_deck(env, name, title, parts):
    path = env["dir"] / name
    path.write_text(f"* {title}\n" + "".join(parts))
    return path


def circuit_includes(env):
    return (f".include {env['header']}\n.include {env['netlist']}\n"
            f".include {TOP}\n")


def ngspice(env, deck):
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=env["dir"],
                                stdout=open(log, "w"), stderr=subprocess.STDOUT,
                                timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name} ran past {TIMEOUT} s") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exit {result.returncode}, see {log}")
    check_log(deck.name, text)
    return text


# A failed operating point becomes a transient one, which leaves the
# self-biased blocks off, so it voids the run like an error does
FAILURES = (r"^Error", r"^Fatal", r"aborted", r"Transient op",
            r"not available or has zero length")


def check_log(name, text):
    for pattern in FAILURES:
        hit = re.search(pattern, text, re.M | re.I)
        if hit:
            start = text.rfind("\n", 0, hit.start()) + 1
            end = text.find("\n", hit.end())
            raise BenchError(f"{name}: {text[start:end if end >= 0 else None].strip()}")


def read(env, name, **options):
    return wrdata.read(env["dir"] / name, **options)


# ------------------------------------------------------------ transistors
def supply_rejection(env, name, title, preamble, load=FULL_LOAD):
    # The sign-off's own supply rejection bench, after this preamble; its
    # data is kept as NAME.dat. The load's .param goes last before .end,
    # because the bench's own .param iload comes earlier and the last wins.
    lines = body(PSR_DECK).splitlines()
    if not lines or not re.match(r"\s*\.end\s*$", lines[-1], re.I):
        raise BenchError(f"{PSR_DECK.name} does not end in .end")
    bench_text = "\n".join(lines[:-1] + [f".param iload={load}", lines[-1]]) + "\n"
    deck = write_deck(env, f"{name}.sp", title, [preamble, bench_text])
    ngspice(env, deck)
    op.read_vout(env["dir"])
    record = read(env, "psr.dat", scale="frequency")
    figure = psr.measure(record["frequency"], record.complex_column("v(vout)"),
                         record.complex_column("v(vin)"))["psr_db"]
    shutil.move(env["dir"] / "psr.dat", env["dir"] / f"{name}.dat")
    return figure


def transistor_psr(env):
    return supply_rejection(env, "psr_transistors", "supply rejection, transistors",
                            circuit_includes(env))


def transistor_psr_at(env, load):
    return supply_rejection(env, f"psr_transistors_{load}",
                            f"supply rejection at {load}, transistors",
                            circuit_includes(env), load)


def operating_points(env):
    deck = write_deck(env, "operating.sp", "closed-loop operating points",
                      [circuit_includes(env), body(OPERATING_DECK)])
    ngspice(env, deck)
    points = {}
    for load in LOADS:
        record = read(env, f"op_{load}.dat", single_row=True)
        point = {"vin": record.real_column("v(vin)")[0],
                 "vout": op.check(record.real_column("v(vout)")[0]),
                 "gate": record.real_column(GATE_PROBE)[0],
                 "fb": record.real_column(FB_PROBE)[0],
                 "vref": record.real_column("v(vref)")[0]}
        points[load] = {name: float(value) for name, value in point.items()}
    return points


def blocks_control(points):
    full = points[FULL_LOAD]
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "op",
             "wrdata blocks_op.dat i(vpass_in) i(vcore_in) i(vcore_gate) i(vcore_out) "
             "i(vcore_fb) i(vhigh_gate) i(vlow_gate) i(vdiv_out) v(div_tap)",
             f"dc vgate {full['vin'] - 1.1:.6f} {full['vin']:.6f} 0.005",
             "wrdata gate_sweep.dat i(vpass_in) i(vhigh_gate) i(vlow_gate)",
             f"dc vout {full['vin'] - 0.6:.6f} {full['vin'] - 0.01:.6f} 0.005",
             "wrdata vout_sweep.dat i(vpass_in)"]
    currents = "i(vcore_gate) i(vcore_out) i(vcore_fb) i(vpass_gate) i(vpass_out)"
    for source in AC_SOURCES:
        lines += [f"alter @{source}[acmag] = 1", "ac lin 3 49k 51k",
                  f"wrdata ac_{source}.dat {currents}", f"alter @{source}[acmag] = 0"]
    lines += ["alter @vcap[acmag] = 1", "ac lin 3 49k 51k", "wrdata ac_cap.dat i(vcap)",
              "alter @vcap[acmag] = 0", "alter @vfb[acmag] = 1"]
    for load in LOADS:
        point = points[load]
        lines += [f"alter vin dc = {point['vin']:.7g}", f"alter vout dc = {point['vout']:.7g}",
                  f"alter vgate dc = {point['gate']:.7g}", f"alter vfb dc = {point['fb']:.7g}",
                  "op", f"wrdata supply_{load}.dat i(vcore_in)",
                  "ac lin 3 49k 51k", f"wrdata gm_{load}.dat i(vcore_gate)",
                  "alter @vfb[acmag] = 0", "alter @vout[acmag] = 1", SWEEP,
                  f"wrdata sweep_vout_{load}.dat i(vcore_gate)", "alter @vout[acmag] = 0"]
        if load == LOADS[0]:
            lines += ["alter @vin[acmag] = 1", SWEEP, f"wrdata sweep_vin_{load}.dat i(vcore_gate)",
                      "alter @vin[acmag] = 0"]
        lines += ["alter @vfb[acmag] = 1"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def characterise(env, points):
    full = points[FULL_LOAD]
    params = (f".param vin_op={full['vin']:.7g} vout_op={full['vout']:.7g} "
              f"gate_op={full['gate']:.7g} fb_op={full['fb']:.7g} "
              f"vref_op={full['vref']:.7g}\n")
    text = body(BLOCKS_DECK).replace(".end\n", "")
    deck = write_deck(env, "blocks.sp", "model blocks at the operating point",
                      [f".include {env['header']}\n.include {env['netlist']}\n",
                       params, text, blocks_control(points)])
    ngspice(env, deck)


def at_frequency(record, name):
    frequency = record["frequency"]
    index = int(np.argmin(np.abs(frequency - FREQUENCY)))
    if abs(frequency[index] - FREQUENCY) > 1:
        raise DataError(f"{record.path}: no point at {FREQUENCY:g} Hz")
    return complex(record.complex_column(name)[index])


def wire_loads(path=TOP):
    # Estimated wire capacitances on the nets that the model owns
    loads = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = re.match(r"\s*c\w+\s+(\w+)\s+vss\s+([\d.]+)([fp])\s*$", line, re.I)
        if match:
            scale = 1e-15 if match.group(3).lower() == "f" else 1e-12
            loads[match.group(1).lower()] = float(match.group(2)) * scale
    for net in ("gate", "vout", "fbdiv"):
        if net not in loads:
            raise DataError(f"{path}: no wire load on {net}")
    return loads


# --------------------------------------------------------------------- fit
def parameters(env, points):
    full = points[FULL_LOAD]
    temp = env["temp"]
    vsg_op = full["vin"] - full["gate"]
    vsd_op = full["vin"] - full["vout"]

    sweep_vout = read(env, "vout_sweep.dat")
    vsd = full["vin"] - sweep_vout["v-sweep"]
    order = np.argsort(vsd)
    params = {}
    ac = {source: read(env, f"ac_{source}.dat", scale="frequency") for source in AC_SOURCES}

    def y(source, current):
        return at_frequency(ac[source], current)

    params.update(fit.fit_pass_vsd(vsd[order], sweep_vout.real_column("i(vpass_in)")[order],
                                   vsd_op))
    sweep = read(env, "gate_sweep.dat")
    vsg = full["vin"] - sweep["v-sweep"]
    order = np.argsort(vsg)
    i_pass = sweep.real_column("i(vpass_in)")[order]
    params.update(fit.fit_pass_vsg(vsg[order], i_pass, params.pop("shape_op")))
    dc = read(env, "blocks_op.dat", single_row=True)

    def current(name):
        return float(dc.real_column(name)[0])

    params.update(fit.match_pass(params, vsg_op, vsd_op, current("i(vpass_in)"),
                                 y("vgate", "i(vpass_out)").real, y("vout", "i(vpass_out)").real))

    i_tail = sensor.tail_from_steered(sweep.real_column("i(vhigh_gate)")[order],
                                      sweep.real_column("i(vlow_gate)")[order])
    params.update(sensor.fit(i_pass, i_tail))

    def tail_at(point):
        return float(np.interp(point["vin"] - point["gate"], vsg[order], i_tail))

    tails = [tail_at(points[load]) for load in LOADS]
    gms = [-at_frequency(read(env, f"gm_{load}.dat", scale="frequency"), "i(vcore_gate)")
           for load in LOADS]
    params.update(fit.fit_transconductance(tails, [gm.real for gm in gms], temp))
    params.update(compensation(env, params, tails, temp))

    gm_pass, gds_pass = fit.pass_slopes(params, vsg_op, vsd_op)
    ratio = params["sensor_ratio"]
    gm_sense = gm_pass / ratio
    tail_op = tails[LOADS.index(FULL_LOAD)]
    # the fb wire's coupling to the gate, seen from both pins
    params["c_fb_gate"] = -y("vgate", "i(vcore_fb)").imag / OMEGA
    gm_full = -(y("vfb", "i(vcore_gate)") + 1j * OMEGA * params["c_fb_gate"])
    pins = {net: y(source, "i(vcore_gate)")
            for net, source in (("gate", "vgate"), ("vout", "vout"), ("vin", "vin"))}
    params.update(fit.fit_output(params, full, pins, gm_full, temp, OMEGA))
    share = params.pop("share")
    loads = wire_loads()

    # capacitances at 50 kHz; the gate's own, its coupling to vin and the
    # detectors' on vout are set later against the compiled model
    params["c_fb_vin"] = -y("vin", "i(vcore_fb)").imag / OMEGA
    params["c_fb_vout"] = -y("vout", "i(vcore_fb)").imag / OMEGA
    params["c_fb"] = (y("vfb", "i(vcore_fb)").imag / OMEGA - params["c_fb_vin"]
                      - params["c_fb_gate"] - params["c_fb_vout"] + loads["fbdiv"])
    params["pass_cgs"] = -y("vin", "i(vpass_gate)").imag / OMEGA
    params["pass_cgd"] = -y("vout", "i(vpass_gate)").imag / OMEGA
    params["pass_cdb"] = y("vout", "i(vpass_out)").imag / OMEGA - params["pass_cgd"]
    cap = read(env, "ac_cap.dat", scale="frequency")
    params["c_out"] = -at_frequency(cap, "i(vcap)").imag / OMEGA + loads["vout"]
    for name in REMAINDERS:
        params[name] = 0.0

    # currents at full load
    i_sense = float(fit.pass_current(params, vsg_op, vsd_op)) / ratio
    i_buf = fit.buffer_current(params, i_sense)
    params["cascode_share"] = -y("vgate", "i(vcore_out)").real / gm_sense
    params["cascode_bias"] = current("i(vcore_out)") - params["cascode_share"] * i_sense
    params["bias_current"] = (current("i(vcore_in)") - i_sense - 2 * share * tail_op
                              - 5 * i_buf - fit.SHARE_BRANCH * params["buf_share"] * i_sense)
    divider = current("i(vdiv_out)")
    params["div_bottom"] = current("v(div_tap)") / divider
    params["div_top"] = full["vout"] / divider - params["div_bottom"]

    params["supply_node"] = params["cff"] + params["c_buf2"]
    for name in ("cc1", "cc2", "cff", "c_buf", "supply_node", "c_fb", "pass_cgs",
                 "pass_cgd", "pass_cdb", "c_out", "cascode_share",
                 "cascode_bias", "bias_current", "div_top", "div_bottom"):
        if not params[name] >= 0:
            raise fit.FitError(f"{name} fits to {params[name]:g}, below zero")
    # fit errors of the laws as the model has them
    params["pass_fit_error_pct"] = fit.law_error_pct(params, vsg[order], i_pass, vsd_op)
    params["amp_fit_error_pct"] = fit.transconductance_error_pct(
        params, tails, [gm.real for gm in gms], temp)
    params["gm_pass"], params["gds_pass"] = gm_pass, gds_pass
    params["gm_amp"] = gms[LOADS.index(FULL_LOAD)].real
    params["tail_full"] = tail_op
    return params


def compensation(env, params, tails, temp):
    # Cc1 from the gate's coupling to vout at 10 MHz and the lightest load,
    # where both buffers pass only a real current. Each load's vout sweep
    # then gives the loop buffer's conveyed capacitance and time constant,
    # and the lightest load's vin sweep those of the supply buffer.
    i_sense = np.array(tails) - params["tail_floor"]
    supply = [float(read(env, f"supply_{load}.dat", single_row=True)
                    .real_column("i(vcore_in)")[0]) for load in LOADS]
    share = fit.fit_buffer_share(i_sense, np.array(supply) - i_sense - np.array(tails))
    # A buffer conveys gms / (gms + gm) = n / (1 + n) of its node's current.
    # Its devices are lvt nfets in weak inversion like the input pair, so n
    # is the pair's slope factor.
    slope = params["amp_slope"]
    conveyed = slope / (1 + slope)

    light = read(env, f"sweep_vout_{LOADS[0]}.dat", scale="frequency")
    omega = 2 * math.pi * light["frequency"]
    if light["frequency"][-1] < 5e6:
        raise BenchError(f"vout sweep ends at {light['frequency'][-1]:g} Hz, below 5 MHz")
    cc1 = -light.complex_column("i(vcore_gate)")[-1].imag / omega[-1]
    poles = []
    for load in LOADS:
        record = read(env, f"sweep_vout_{load}.dat", scale="frequency")
        keep = record["frequency"] <= POLE_LIMIT
        poles.append(fit.fit_single_pole(2 * math.pi * record["frequency"][keep],
                                         record.complex_column("i(vcore_gate)")[keep], cc1))
    cc2 = poles[0]["size"] / conveyed
    law = fit.fit_buffer_law(i_sense, [pole["tau"] for pole in poles], share, slope, temp, cc2)

    record = read(env, f"sweep_vin_{LOADS[0]}.dat", scale="frequency")
    keep = record["frequency"] <= SUPPLY_POLE_LIMIT
    supply_pole = fit.fit_single_pole(2 * math.pi * record["frequency"][keep],
                                      record.complex_column("i(vcore_gate)")[keep])
    cff = supply_pole["size"] / conveyed
    g_light = fit.buffer_conductance(law["buf_floor"] + share * i_sense[0], slope,
                                     law["buf_ispec"], temp)
    return {"cc1": cc1, "cc2": cc2, "c_buf": law["buffer_capacitance"] - cc2,
            "cff": cff, "c_buf2": supply_pole["tau"] * float(g_light) - cff,
            "buf_share": share, "buf_slope": slope, "buf_floor": law["buf_floor"],
            "buf_ispec": law["buf_ispec"], "buf_fit_error_pct": law["buf_fit_error_pct"],
            "pole_fit_error_pct": 100 * max([pole["miss"] for pole in poles]
                                            + [supply_pole["miss"]])}


# The gate's own capacitance, its coupling to vin, the detectors' on vout
# and the charge that a change of vsg draws from vout through the sensor's
# cascode and the buffers' bias: what the blocks show beyond the compiled
# model with these at zero
REMAINDERS = ("c_gate", "c_gate_vin", "c_detector", "c_sense_out")


def remainders(measured, modelled):
    def extra(row, net):
        return (measured[row][net] - modelled[row][net]).imag / OMEGA

    c_gate_vin = -extra("gate", "vin")
    fitted = {"c_gate": extra("gate", "gate") - c_gate_vin, "c_gate_vin": c_gate_vin,
              "c_detector": extra("vout", "vout"),
              "c_sense_out": (extra("vout", "vin") - extra("vout", "gate")) / 2}
    for name in ("c_gate", "c_detector"):
        if not fitted[name] >= 0:
            raise fit.FitError(f"{name} fits to {fitted[name]:g}, below zero")
    return fitted


# ------------------------------------------------------------------- model
MODEL_PARAMETERS = (
    "pass_k", "pass_vt", "pass_alpha", "pass_knee", "pass_lambda", "pass_vdsat",
    "pass_cgs", "pass_cgd", "pass_cdb", "sensor_ratio", "tail_floor",
    "cascode_bias", "cascode_share", "bias_current", "amp_slope", "amp_ispec",
    "amp_va", "amp_va_vss", "mirror_vt", "mirror_beta", "mirror_tau", "cc1", "c_gate",
    "c_gate_vin", "buf_floor", "buf_share", "buf_slope", "buf_ispec", "cc2", "c_buf",
    "cff", "c_buf2", "c_fb", "c_fb_vin", "c_fb_gate", "c_fb_vout", "div_top", "div_bottom",
    "c_out", "c_detector", "c_sense_out")


def compile_model(env):
    target = env["dir"] / "boglet.osdi"
    try:
        result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)],
                                capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError("openvaf is not installed") from None
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"openvaf failed: {result.stdout}{result.stderr}".strip())
    return target


def model_card(params):
    values = " ".join(f"{name}={params[name]:.6g}" for name in MODEL_PARAMETERS)
    return f".model boglet_model boglet {values}\n"


def model_psr(env, params, osdi, point, load=FULL_LOAD):
    wrapper = (f".control\npre_osdi {osdi}\n.endc\n"
               f".include {env['header']}\n"
               ".subckt boglet vin vss vref vout\n"
               "nregulator vin vss vref vout gate fb boglet_model\n"
               ".ends boglet\n" + model_card(params)
               # the model's loop starts from the transistors' operating point
               + f".nodeset v(vout)={point['vout']:.6g} v(xdut.gate)={point['gate']:.6g} "
               f"v(xdut.fb)={point['fb']:.6g}\n")
    if load == FULL_LOAD:
        return supply_rejection(env, "psr_model", "supply rejection, model", wrapper)
    return supply_rejection(env, f"psr_model_{load}", f"supply rejection at {load}, model",
                            wrapper, load)


# ------------------------------------------------------- pin admittances
PIN_SOURCES = {"vin": "vin", "vout": "vout", "gate": "vgate", "fb": "vfb"}
PIN_TOLERANCE = 10   # %


def transistor_pins(env, params):
    # Current into each regulator net per volt on each net at 50 kHz, from
    # the block measurements, with the divider and wire loads added
    loads = wire_loads()
    cap = -at_frequency(read(env, "ac_cap.dat", scale="frequency"), "i(vcap)")
    top, bottom = params["div_top"], params["div_bottom"]
    rows = {"gate": {}, "fb": {}, "vout": {}}
    for net, source in PIN_SOURCES.items():
        record = read(env, f"ac_{source}.dat", scale="frequency")

        def y(current):
            return at_frequency(record, current)

        own = 1j * OMEGA
        rows["gate"][net] = (y("i(vcore_gate)") + y("i(vpass_gate)")
                             + (own * loads["gate"] if net == "gate" else 0))
        rows["fb"][net] = (y("i(vcore_fb)")
                           + {"fb": 1 / top + 1 / bottom + own * loads["fbdiv"],
                              "vout": -1 / top}.get(net, 0))
        rows["vout"][net] = (y("i(vpass_out)") + y("i(vcore_out)")
                             + {"vout": cap + own * loads["vout"] + 1 / top,
                                "fb": -1 / top}.get(net, 0))
    return rows


def model_pins(env, params, osdi, point):
    lines = [f".control\npre_osdi {osdi}\n.endc", f".include {env['header']}",
             model_card(params).rstrip()]
    lines += [f"v{net} {net} 0 {point[net]:.7g}" for net in ("vin", "vout", "gate", "fb", "vref")]
    lines += ["nregulator vin 0 vref vout gate fb boglet_model",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    for net in PIN_SOURCES:
        lines += [f"alter @v{net}[acmag] = 1", "ac lin 3 49k 51k",
                  f"wrdata model_ac_{net}.dat i(vgate) i(vfb) i(vvout)",
                  f"alter @v{net}[acmag] = 0"]
    deck = write_deck(env, "model_pins.sp", "model held at the operating point",
                      ["\n".join(lines + [".endc", ".end"]) + "\n"])
    ngspice(env, deck)
    rows = {"gate": {}, "fb": {}, "vout": {}}
    for net in PIN_SOURCES:
        record = read(env, f"model_ac_{net}.dat", scale="frequency")
        for row in rows:
            # a source's current runs from its node into the source
            rows[row][net] = -at_frequency(record, f"i(v{row})")
    return rows


def pin_error_pct(measured, modelled, floor=0.05):
    # Worst error of the conductive or the capacitive part of an admittance,
    # against itself or, for the small ones, against a twentieth of the
    # largest such part in its row
    worst, where = 0.0, None
    for row, entries in measured.items():
        for part in (lambda value: value.real, lambda value: value.imag):
            largest = max(abs(part(value)) for value in entries.values())
            for net, value in entries.items():
                error = (abs(part(modelled[row][net]) - part(value))
                         / max(abs(part(value)), floor * largest))
                if error > worst:
                    worst, where = error, (row, net)
    return 100 * worst, where


# -------------------------------------------------------------------- main
REPORTED = ("sensor_ratio", "tail_floor", "sensor_fit_error_pct", "pass_fit_error_pct",
            "amp_fit_error_pct", "gm_amp", "gm_pass", "gds_pass", "tail_full", "cc1",
            "cc2", "cff", "c_buf", "c_buf2", "buf_floor", "buf_share", "buf_ispec",
            "buf_fit_error_pct", "pole_fit_error_pct", "c_gate", "c_gate_vin",
            "amp_va", "mirror_tau")


def agreement(model_db, transistor_db):
    return abs(model_db - transistor_db)


def run():
    env = environment()
    psr_transistors = transistor_psr(env)
    points = operating_points(env)
    characterise(env, points)
    params = parameters(env, points)
    osdi = compile_model(env)

    # remainders against the model, then the pin check
    measured = transistor_pins(env, params)
    params.update(remainders(measured, model_pins(env, params, osdi, points[FULL_LOAD])))
    (env["dir"] / "model.params").write_text(model_card(params))
    pin_error, where = pin_error_pct(measured, model_pins(env, params, osdi, points[FULL_LOAD]))
    if pin_error > PIN_TOLERANCE:
        raise BenchError(f"the model's admittance from {where[1]} into {where[0]} "
                         f"is {pin_error:.3g} % off the blocks'")

    # rejection at 50 kHz, full load and each lighter load
    psr_model = model_psr(env, params, osdi, points[FULL_LOAD])
    figures = {"psr_model_db": psr_model, "psr_transistor_db": psr_transistors,
               "psr_error_db": agreement(psr_model, psr_transistors),
               "pin_error_pct": pin_error}
    for load in LOADS:
        if load == FULL_LOAD:
            model_db, transistor_db = psr_model, psr_transistors
        else:
            model_db = model_psr(env, params, osdi, points[load], load)
            transistor_db = transistor_psr_at(env, load)
        figures.update({f"psr_model_{load}_db": model_db,
                        f"psr_transistor_{load}_db": transistor_db,
                        f"psr_error_{load}_db": agreement(model_db, transistor_db)})
    figures.update({name: params[name] for name in REPORTED})
    return figures

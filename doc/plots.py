# ============================================================================
# plots.py  README curves from the last sign-off run
# ============================================================================
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from meas import stability, wrdata  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff" / "boglet" / "spec"
OUT = ROOT / "doc" / "plots"
CROSSINGS = ROOT / "build" / "crossings" / "bias"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CROSSING_NAMES = ("slow_cold", "fast_hot_low", "ss_passives_low", "ff_passives_high")


def record(bench, run, name):
    path = RUNS / bench / run / name
    if not path.exists():
        sys.exit(f"plots: {path} is missing; run make signoff first")
    scale = "frequency" if bench == "stability" else "time"
    return wrdata.read(str(path), scale=scale)


def figure(name, draw):
    fig, axis = plt.subplots(figsize=(6, 3.4), dpi=90)
    draw(axis)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / name)
    plt.close(fig)


# load step
def load_step(axis):
    for corner in CORNERS:
        data = record("load_step", corner, "load_step.dat")
        time = data["time"] * 1e6
        keep = (time > 58) & (time < 82)
        axis.plot(time[keep], data.real_column("v(vout)")[keep], label=corner)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vout (V)")
    axis.set_title("Load step 10 uA to 10 mA and back, 1 us edges", fontsize=9)


# loop gain
def loop_gain(axis):
    for load in ("10u", "1m", "10m"):
        run = f"ff_hot_iload_{load}_vdd_1.95"
        first = record("stability", run, "stability.dat")
        second = record("stability", run, "stability_i.dat")
        gain = stability.loop_gain(first.complex_column(stability.AMPLIFIER_INPUT),
                                   first.complex_column(stability.DIVIDER_TAP),
                                   second.complex_column(stability.PROBE))
        axis.semilogx(first["frequency"], 20 * np.log10(np.abs(gain)),
                      label=f"{load}A")
    axis.axhline(0, color="black", linewidth=0.8)
    axis.set_ylim(-40, 70)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|T| (dB)")
    axis.set_title("Loop gain at ff_hot, 1.95 V", fontsize=9)


# start-up
def startup(axis):
    for corner in CORNERS:
        data = record("startup", f"{corner}_vdd_1.75", "startup.dat")
        time = data["time"] * 1e6
        keep = time < 30
        axis.plot(time[keep], data.real_column("v(vout)")[keep], label=corner)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vout (V)")
    axis.set_title("Start-up, vin 0 to 1.75 V in 10 us, 150 Ohm", fontsize=9)


# sensor tail against pass current, the technique's curve
def sensor(axis):
    for crossing in CROSSING_NAMES:
        path = CROSSINGS / crossing / "spec" / "bias" / crossing / "bias_sensor.dat"
        if not path.exists():
            sys.exit(f"plots: {path} is missing; run make crossings BLOCKS=bias first")
        data = wrdata.read(str(path), scale="v-sweep")
        passing = data.real_column("i(vpassmeter)")
        tail = data.real_column("i(vtailmeter)")
        keep = (passing > 3e-6) & (passing < 20e-3)
        axis.loglog(passing[keep] * 1e3, tail[keep] * 1e6, label=crossing)
    axis.set_xlabel("pass current (mA)")
    axis.set_ylabel("amplifier tail (uA)")
    axis.set_title("Gate sensor: tail against pass current", fontsize=9)


OUT.mkdir(exist_ok=True)
figure("load_step.png", load_step)
figure("loop_gain.png", loop_gain)
figure("startup.png", startup)
figure("sensor.png", sensor)

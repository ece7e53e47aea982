# ============================================================================
# plots.py  Datasheet curves from the last sign-off run
# ============================================================================
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from meas import psr, sensor as sensor_reading, stability, wrdata  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff" / "boglet" / "spec"
OUT = ROOT / "doc" / "plots"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def record(bench, run, name):
    path = RUNS / bench / run / name
    if not path.exists():
        sys.exit(f"plots: {path} is missing; run make signoff first")
    scale = {"stability": "frequency", "model": "frequency", "psr": "frequency",
             "sensor": None}.get(bench, "time")
    return wrdata.read(str(path), scale=scale)


def figure(name, draw, twin=False):
    fig, axis = plt.subplots(figsize=(6, 3.4), dpi=90)
    if twin:
        axis.twin = axis.twinx()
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
        time = data["time"] * 1e6 - 1060
        keep = (time > -2) & (time < 22)
        axis.plot(time[keep], data.real_column("v(vout)")[keep], label=corner)
    axis.set_xlabel("time from the first edge (us)")
    axis.set_ylabel("vout (V)")
    axis.set_title("Load step 10 uA to 10 mA and back, 1 us edges", fontsize=9)


# loop gain, light and full load, where each binds
def loop_gain(axis):
    for corner, load in (("ff_hot", "10u"), ("ff_hot", "10m"), ("ss_cold", "10u"), ("ss_cold", "10m")):
        run = f"{corner}_iload_{load}_vdd_1.95"
        first = record("stability", run, "stability.dat")
        second = record("stability", run, "stability_i.dat")
        gain = stability.loop_gain(first.complex_column(stability.AMPLIFIER_INPUT),
                                   first.complex_column(stability.DIVIDER_TAP),
                                   second.complex_column(stability.PROBE))
        line, = axis.semilogx(first["frequency"], 20 * np.log10(np.abs(gain)),
                              label=f"{corner} {load}A")
        phase = np.degrees(np.unwrap(np.angle(gain)))
        axis.twin.semilogx(first["frequency"], phase, color=line.get_color(), linestyle=":")
    axis.axhline(0, color="black", linewidth=0.8)
    axis.set_ylim(-40, 70)
    axis.twin.set_ylim(-270, 45)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|T| (dB), solid")
    axis.twin.set_ylabel("phase (deg), dotted")
    axis.set_title("Loop gain at 1.95 V, light and full load", fontsize=9)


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
    for corner in CORNERS:
        data = record("sensor", corner, "sensor.dat")
        passing = data.real_column("i(vpass_in)")
        tail = sensor_reading.tail_from_steered(data.real_column("i(vhigh_gate)"),
                                                data.real_column("i(vlow_gate)"))
        keep = (passing > 3e-6) & (passing < 20e-3)
        axis.loglog(passing[keep] * 1e3, tail[keep] * 1e6, label=corner)
    axis.set_xlabel("pass current (mA)")
    axis.set_ylabel("amplifier tail (uA)")
    axis.set_title("Gate sensor: tail against pass current, vout 1.5 V", fontsize=9)


# dropout: output against a falling input at 10 mA
def dropout(axis):
    for corner in CORNERS:
        data = record("dropout", corner, "dropout.dat")
        vin = data.real_column("v(vin)")
        keep = (vin > 1.4) & (data["time"] > 20e-6)
        axis.plot(vin[keep], data.real_column("v(vout)")[keep], label=corner)
    axis.set_xlabel("vin (V)")
    axis.set_ylabel("vout (V)")
    axis.set_title("Dropout at 10 mA, input falling", fontsize=9)


# supply rejection, model against transistors
def model_psr(axis):
    for corner in ("tt", "ss_hot"):
        run = f"{corner}_vdd_1.75"
        for name, style in (("psr_transistors.dat", "-"), ("psr_model.dat", "--")):
            data = record("model", run, name)
            ratio = data.complex_column("v(vout)") / data.complex_column("v(vin)")
            keep = data["frequency"] <= 10e6
            axis.semilogx(data["frequency"][keep], -20 * np.log10(np.abs(ratio[keep])), style,
                          label=f"{corner} {'model' if 'model' in name else 'transistors'}")
    axis.axvline(50e3, color="black", linewidth=0.6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection (dB)")
    axis.set_title("Supply rejection at 10 mA, 1.75 V: model and transistors", fontsize=9)


# supply rejection at 50 kHz against load, with the rows' limits
LOADS = (("10u", 10e-6, 10), ("100u", 100e-6, 16), ("1m", 1e-3, 26), ("10m", 10e-3, 26))


def psr_load(axis):
    for corner in CORNERS:
        rejection = []
        for name, _, _ in LOADS:
            run = f"{corner}_vdd_1.75" if name == "10m" else f"{corner}_iload_{name}_vdd_1.75"
            data = record("psr", run, "psr.dat")
            rejection.append(psr.measure(data["frequency"], data.complex_column("v(vout)"),
                                         data.complex_column("v(vin)"))["psr_db"])
        axis.semilogx([load for _, load, _ in LOADS], rejection, "o-", label=corner)
    axis.semilogx([load for _, load, _ in LOADS], [limit for _, _, limit in LOADS], "k_",
                  markersize=14, label="limit")
    axis.set_xlabel("load (A)")
    axis.set_ylabel("rejection (dB)")
    axis.set_title("Supply rejection at 50 kHz, 1.75 V, against load", fontsize=9)


OUT.mkdir(exist_ok=True)
figure("load_step.png", load_step)
figure("loop_gain.png", loop_gain, twin=True)
figure("startup.png", startup)
figure("sensor.png", sensor)
figure("dropout.png", dropout)
figure("model_psr.png", model_psr)
figure("psr_load.png", psr_load)

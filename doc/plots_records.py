# ============================================================================
# plots_records.py  Supply rejection curves from make records-psr
# ============================================================================
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from meas import record_psr, wrdata  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "records" / "psr"
OUT = ROOT / "doc" / "plots"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
LOADS = (("10u_1v75", "10 uA"), ("100u_1v75", "100 uA"),
         ("1m_1v75", "1 mA"), ("1v75", "10 mA"))


def record(corner, case):
    status = RUNS / corner / case / "status"
    if not status.exists() or status.read_text().strip() != "0":
        sys.exit(f"plots_records: {status} is missing or not 0; "
                 f"run make records-psr first")
    found = sorted((RUNS / corner / case / "run" / "spec" / "psr").glob("*/psr.dat"))
    if len(found) != 1:
        sys.exit(f"plots_records: {len(found)} psr.dat files for {corner} "
                 f"{case}, expected one")
    return wrdata.read(str(found[0]), scale="frequency")


# one panel a load, the four corners in each
fig, axes = plt.subplots(2, 2, figsize=(7.5, 5.4), dpi=90, sharex=True, sharey=True)
for axis, (case, load) in zip(axes.flat, LOADS):
    for corner in CORNERS:
        data = record(corner, case)
        rejection = record_psr.rejection(data.complex_column("v(vout)"),
                                         data.complex_column("v(vin)"))
        axis.semilogx(data["frequency"], rejection, label=corner)
    axis.axhline(0, color="black", linewidth=0.8)
    axis.set_xlim(*record_psr.BAND)
    axis.set_title(f"{load}, 1.75 V", fontsize=9)
    axis.grid(True, alpha=0.3)
for axis in axes[1]:
    axis.set_xlabel("frequency (Hz)")
for axis in axes[:, 0]:
    axis.set_ylabel("PSR (dB)")
axes[0, 0].legend(fontsize=8)
fig.suptitle("Supply rejection, extracted core", fontsize=10)
fig.tight_layout()
OUT.mkdir(exist_ok=True)
fig.savefig(OUT / "psr.png")
plt.close(fig)

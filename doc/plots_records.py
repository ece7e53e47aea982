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


def record(corner):
    status = RUNS / corner / "1v75" / "status"
    if not status.exists() or status.read_text().strip() != "0":
        sys.exit(f"plots_records: {status} is missing or not 0; "
                 f"run make records-psr first")
    found = sorted((RUNS / corner / "1v75" / "run" / "spec" / "psr").glob("*/psr.dat"))
    if len(found) != 1:
        sys.exit(f"plots_records: {len(found)} psr.dat files for {corner}, "
                 f"expected one")
    return wrdata.read(str(found[0]), scale="frequency")


fig, axis = plt.subplots(figsize=(6, 3.4), dpi=90)
for corner in CORNERS:
    data = record(corner)
    rejection = record_psr.rejection(data.complex_column("v(vout)"),
                                     data.complex_column("v(vin)"))
    axis.semilogx(data["frequency"], rejection, label=corner)
axis.axhline(0, color="black", linewidth=0.8)
axis.set_xlim(*record_psr.BAND)
axis.set_xlabel("frequency (Hz)")
axis.set_ylabel("PSR (dB)")
axis.set_title("Supply rejection at 10 mA, 1.75 V, extracted core", fontsize=9)
axis.grid(True, alpha=0.3)
axis.legend(fontsize=8)
fig.tight_layout()
OUT.mkdir(exist_ok=True)
fig.savefig(OUT / "psr.png")
plt.close(fig)

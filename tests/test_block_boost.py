# ============================================================================
# test_block_boost.py  Tests of the boost's pulse, bleeder and idle readings
# ============================================================================

import numpy as np
import pytest

from meas import block_boost, wrdata
from meas.errors import BadOperatingPoint, DataError, NotFound, NotSettled, StimulusError

TIME = np.linspace(0, 260e-6, 26001)    # 10 ns steps
EDGES = [0, 30e-6, 31e-6, 60e-6, 61e-6, 130e-6, 131e-6, 200e-6, 201e-6, 1]
LEVELS = [1.5, 1.5, 1.35, 1.35, 1.5, 1.5, 1.65, 1.65, 1.5, 1.5]
IDLE_SUPPLY = 5e-6       # A drawn from vin at idle
IDLE_OUTPUT = 20e-9      # A into the vout pin at idle
REFERENCE = 1e-6         # A through the bias meter, both branches
TAU = 2e-6               # s, decay of the synthetic bleeder


def pulse(time, start, peak, tau):
    # Instant rise at the first sample from start, exponential decay
    start = time[np.searchsorted(time, start)]
    after = time >= start
    shape = np.zeros_like(time)
    shape[after] = peak * np.exp(-(time[after] - start) / tau)
    return shape


def build(droops=(30.5e-6,), bleeder=200e-6, reference=REFERENCE):
    time = TIME
    vout = np.interp(time, EDGES, LEVELS)
    supply = np.full_like(time, IDLE_SUPPLY)
    output = IDLE_OUTPUT + pulse(time, 130.5e-6, bleeder, TAU)
    gate = np.zeros_like(time)
    for start in droops:
        gate = gate + pulse(time, start, 300e-6, 0.2e-6)
    return time, vout, supply, output, gate, np.full_like(time, reference)


def test_known_pulses_and_idle():
    figures = block_boost.measure(*build())
    assert figures["pulldown_peak_ua"] == pytest.approx(300, rel=1e-9)
    assert figures["droop_pulses"] == 1.0
    assert figures["return_pulses"] == 0.0
    assert figures["bleeder_peak_ua"] == pytest.approx(200, rel=1e-9)
    # 1/e of the height falls TAU after the peak, within one 10 ns sample
    assert figures["bleeder_decay_us"] == pytest.approx(TAU * 1e6, abs=0.011)
    assert figures["idle_vin_ua"] == pytest.approx(IDLE_SUPPLY * 1e6, rel=1e-9)
    assert figures["idle_vout_na"] == pytest.approx(IDLE_OUTPUT * 1e9, rel=1e-9)


def test_two_droop_pulses_are_counted():
    figures = block_boost.measure(*build(droops=(30.5e-6, 33e-6)))
    assert figures["droop_pulses"] == 2.0


def test_bleeder_that_does_not_fire_fails():
    with pytest.raises(NotFound, match="did not fire"):
        block_boost.measure(*build(bleeder=0.0))


def test_reference_off_fails():
    with pytest.raises(BadOperatingPoint, match="zero-current"):
        block_boost.measure(*build(reference=20e-9))


def test_moving_idle_supply_fails():
    time, vout, supply, output, gate, reference = build()
    supply = supply * (1 + 0.05 * (time < 25e-6))
    with pytest.raises(NotSettled, match="idle window"):
        block_boost.measure(time, vout, supply, output, gate, reference)


def test_missing_edge_fails():
    time, vout, supply, output, gate, reference = build()
    vout = np.full_like(time, 1.5)
    with pytest.raises(StimulusError, match="edges are"):
        block_boost.measure(time, vout, supply, output, gate, reference)


def test_reads_its_record(tmp_path):
    time, vout, supply, output, gate, reference = build()
    wrdata.write(tmp_path / "boost.dat", {
        "time": time, "v(vout)": vout, "i(vboostmeter)": supply,
        "i(voutmeter)": output, "i(vgatemeter)": gate,
        "i(vrefmeter)": reference})
    figures = block_boost.main(str(tmp_path))
    assert figures["bleeder_peak_ua"] == pytest.approx(200, rel=1e-4)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "boost.dat").write_text(" time v(vout)\n 0 1.5\n 1e-6 garbled\n")
    with pytest.raises(DataError):
        block_boost.main(str(tmp_path))


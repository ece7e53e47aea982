# ============================================================================
# test_wrdata.py  Tests of the wrdata file reader and writer
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from meas import wrdata
from meas.errors import DataError, MissingColumn

CASES = Path(__file__).parent / "cases"


def test_real_columns():
    record = wrdata.read(CASES / "tran_good.dat", scale="time")
    assert list(record) == ["time", "v(vout)", "i(load)"]
    assert record["time"].tolist() == [0.0, 1e-6, 2e-6]
    assert record.real_column("v(vout)").tolist() == [1.5, 1.499, 1.498]
    assert record["i(load)"][2] == 1e-3


def test_complex_columns():
    record = wrdata.read(CASES / "ac_good.dat", scale="frequency")
    assert list(record) == ["frequency", "v(x)", "v(y)"]
    assert record.complex_column("v(x)")[1] == pytest.approx(2e-3 - 4e-4j)
    assert record.complex_column("v(y)")[0] == pytest.approx(-0.999 + 2e-5j)
    with pytest.raises(DataError):
        record.real_column("v(x)")


def test_op_single_row_any_scale_lower_case():
    record = wrdata.read(CASES / "op_good.dat", single_row=True)
    assert record["v(vout)"].tolist() == [1.502]
    with pytest.raises(DataError, match="exactly one"):
        wrdata.read(CASES / "op_two_rows.dat", single_row=True)


@pytest.mark.parametrize("name, message", [
    ("truncated_row.dat", r":3: 2 values"),
    ("text_in_number.dat", r":3: non-numeric token '1.4g9000e\+00'"),
    ("nan_value.dat", r":3: non-finite"),
    ("inf_value.dat", r":3: non-finite"),
    ("no_header.dat", "header missing"),
    ("one_row.dat", "at least 2"),
    ("triple_name.dat", "3 times"),
    ("time_backwards.dat", ":4: scale 'time' decreases"),
    ("empty.dat", "empty"),
    ("absent.dat", "missing"),
])
def test_garbled_input_raises(name, message):
    with pytest.raises(DataError, match=message):
        wrdata.read(CASES / name)


def test_wrong_scale_and_missing_column():
    with pytest.raises(DataError, match="expected 'frequency'"):
        wrdata.read(CASES / "tran_good.dat", scale="frequency")
    record = wrdata.read(CASES / "tran_good.dat")
    with pytest.raises(MissingColumn, match="v\\(vin\\)"):
        record["v(vin)"]


def test_write_then_read(tmp_path):
    path = tmp_path / "round.dat"
    frequency = np.array([1.0, 10.0, 100.0])
    response = np.array([1 - 1j, 0.5 + 0.25j, -0.125j])
    wrdata.write(path, {"frequency": frequency, "v(vout)": response})
    assert path.read_text().splitlines()[0] == " frequency v(vout) v(vout)"
    record = wrdata.read(path, scale="frequency")
    assert np.array_equal(record["frequency"], frequency)
    assert np.array_equal(record["v(vout)"], response)


def test_scale_written_twice(tmp_path):
    path = tmp_path / "twice.dat"
    path.write_text(" time time v(vout)\n 0.0e+00 0.0e+00 1.5e+00\n"
                    " 1.0e-06 1.0e-06 1.4e+00\n")
    record = wrdata.read(path, scale="time")
    assert record.real_column("time").tolist() == [0.0, 1e-6]
    path.write_text(" frequency frequency v(vout) v(vout)\n"
                    " 1.0e+00 0.0e+00 1.0e+00 2.0e+00\n"
                    " 1.0e+01 0.0e+00 1.0e+00 3.0e+00\n")
    record = wrdata.read(path, scale="frequency")
    assert record.real_column("frequency").tolist() == [1.0, 10.0]
    assert record.complex_column("v(vout)").tolist() == [1 + 2j, 1 + 3j]
    path.write_text(" frequency frequency\n 1.0e+00 5.0e-01\n 1.0e+01 5.0e-01\n")
    with pytest.raises(DataError, match="imaginary"):
        wrdata.read(path)


def test_op_repeated_names(tmp_path):
    path = tmp_path / "op.dat"
    path.write_text(" v(vout) i(vin) v(vout)\n 1.5e+00 2.0e-05 1.5e+00\n")
    assert wrdata.read(path, single_row=True).real_column("v(vout)")[0] == 1.5
    path.write_text(" v(vout) v(vout)\n 1.5e+00 1.4e+00\n")
    with pytest.raises(DataError, match="different values"):
        wrdata.read(path, single_row=True)


def test_ngspice_layout_padded_names_trailing_spaces():
    record = wrdata.read(CASES / "ngspice_layout.dat", scale="time")
    assert list(record) == ["time", "v(vout)", "i(vload)"]
    assert record.real_column(wrdata.LOAD).tolist() == [1e-5] * 3
    assert record["v(vout)"][1] == 1.49999871


def test_either_column_name_but_not_both(tmp_path):
    path = tmp_path / "both.dat"
    path.write_text(" time i(load) i(vload)\n 0 1e-5 1e-5\n 1e-6 1e-5 1e-5\n")
    with pytest.raises(DataError, match="both present"):
        wrdata.read(path).real_column(wrdata.LOAD)
    with pytest.raises(MissingColumn, match="'i\\(vin\\)' or 'i\\(vmeter\\)'"):
        wrdata.read(path).real_column(wrdata.SUPPLY)

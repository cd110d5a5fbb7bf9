"""Reading ngspice wrdata tables"""

from pathlib import Path

import numpy as np
import pytest

from etaq.measure import MeasureError
from etaq.spicedata import column, read_table

CASES = Path(__file__).parent / "cases"


def test_complex_columns_are_paired():
    table = read_table(CASES / "complex_table.txt")
    assert set(table) == {"frequency", "v(outp)", "i(vprobe_n)"}
    np.testing.assert_allclose(table["frequency"], [1e6, 2e6, 3e6])
    assert table["v(outp)"][1] == pytest.approx(0.4 - 0.2j)
    assert table["i(vprobe_n)"][2] == pytest.approx(-2e-3j)


def test_real_columns_stay_real(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(outp) v(outn)\n 0 0.3 0.2\n 1e-10 0.31 0.19\n")
    table = read_table(path)
    assert table["v(outp)"].dtype == float
    np.testing.assert_allclose(table["v(outp)"] - table["v(outn)"], [0.1, 0.12])


@pytest.mark.parametrize("name", ["garbled_table.txt", "short_row_table.txt", "absent_table.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name)


def test_missing_column_fails():
    with pytest.raises(MeasureError):
        column(read_table(CASES / "complex_table.txt"), "v(outn)")

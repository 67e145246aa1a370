"""Strict reader of ngspice wrdata files (inputs in tests/cases/bench/)."""
from pathlib import Path

import numpy as np
import pytest

from aster.bench.waves import read_wrdata
from aster.paths import FlowError

CASES = Path(__file__).parent / "cases" / "bench"
NAMES = ["v(a)", "i(vx)"]


def test_good_file():
    w = read_wrdata(CASES / "waves_good.txt", NAMES)
    assert set(w) == {"time", "v(a)", "i(vx)"}
    assert np.allclose(w["time"], [0, 1e-12, 2e-12])
    assert np.allclose(w["v(a)"], [1.0, 1.5, 2.0])
    assert np.allclose(w["i(vx)"], [-2e-3, -2.5e-3, -3e-3])


@pytest.mark.parametrize("case,msg", [
    ("waves_garbled.txt", "unparsed"),
    ("waves_short_row.txt", "fields"),
    ("waves_nan.txt", "non-finite"),
    ("waves_bad_header.txt", "header"),
    ("waves_header_only.txt", "data rows"),
    ("waves_empty.txt", "empty"),
    ("waves_time_backwards.txt", "time"),
    ("waves_trailing_text.txt", "unparsed"),
    ("no_such_file.txt", "unreadable"),
])
def test_bad_files_raise(case, msg):
    with pytest.raises(FlowError, match=msg):
        read_wrdata(CASES / case, NAMES)


def test_expected_names_must_match():
    with pytest.raises(FlowError, match="header"):
        read_wrdata(CASES / "waves_good.txt", ["v(a)"])
    with pytest.raises(FlowError, match="header"):
        read_wrdata(CASES / "waves_good.txt", ["i(vx)", "v(a)"])

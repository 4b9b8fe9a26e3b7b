import pathlib

import pytest

from weavosc import trimline

CASES = pathlib.Path(__file__).parent / "cases"


def _rows():
    for line in (CASES / "trim_counts.csv").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            c1, f1, c2, f2, real, code = line.split(",")
            yield int(c1), float(f1), int(c2), float(f2), float(real), int(code)


@pytest.mark.parametrize("c1,f1,c2,f2,real,code", list(_rows()))
def test_solves_synthetic_counts(c1, f1, c2, f2, real, code):
    assert trimline.solve(c1, f1, c2, f2) == pytest.approx(real, abs=1e-3)
    assert trimline.nearest_code(trimline.solve(c1, f1, c2, f2)) == code


def test_counts_in_either_order_give_one_line():
    a = trimline.solve(40, 7861635.2201, 104, 8106355.3826)
    b = trimline.solve(104, 8106355.3826, 40, 7861635.2201)
    assert a == pytest.approx(b)


def test_refuses_a_line_of_the_wrong_sense():
    with pytest.raises(trimline.TrimError):
        trimline.solve(40, 8.2e6, 104, 7.8e6)
    with pytest.raises(trimline.TrimError):
        trimline.solve(40, 8.0e6, 40, 8.1e6)
    with pytest.raises(trimline.TrimError):
        trimline.half_period(0.0)

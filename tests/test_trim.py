"""The production trim procedure (weavosc.trim) on the counter files of tests/cases/counter.

Each file's first comment line says how it was made: the synthetic ones from a
line t_half = t0 + slope * code (one with a wide carry step at code 64), the
rest as a named change of line_tt.
"""

import pathlib
import subprocess
import sys

import pytest

from weavosc import trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "counter"
# one count of 4096 cycles of 1 MHz at 8 MHz, in percent
RESOLUTION_PCT = 100 * 1e6 / 4096 / 8e6


def _decide(name):
    return trim.decide_file(CASES / f"{name}.csv")


# (a) synthetic counts with known codes. From each file's line: the code where
# it gives 8 MHz, the codes to verify, the code nearest 8 MHz and its error in
# percent (from the line, before the counter's floor)
KNOWN = {
    "line_tt": (76.087, [75, 76, 77], 76, -0.0320),
    "line_fast": (20.833, [20, 21, 22], 21, 0.0640),
    "line_slow": (120.408, [119, 120, 121], 120, -0.1597),
    "line_top": (127.083, [126, 127], 127, -0.0320),
    "line_reuse": (104.167, [103, 104, 105], 104, -0.0640),
    "carry_neighbour": (63.597, [63, 64, 65], 63, -0.3667),
}


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_line_codes_alone_name_the_codes_to_count_next(name):
    solved, verify, _, _ = KNOWN[name]
    plan = _decide(f"{name}_plan")
    assert isinstance(plan, trim.Plan)
    assert plan.solved == pytest.approx(solved, abs=0.02)
    assert plan.codes == [c for c in verify if c not in trim.LINE_CODES]


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_synthetic_counts_give_the_known_code(name):
    solved, _, code, error = KNOWN[name]
    d = _decide(name)
    assert isinstance(d, trim.Decision)
    assert d.code == code
    assert d.solved == pytest.approx(solved, abs=0.02)
    assert d.error_pct == pytest.approx(error, abs=RESOLUTION_PCT + 1e-4)
    assert abs(d.error_pct) <= d.bound_pct


def test_line_reuses_the_line_code_count():
    assert _decide("line_reuse_plan").codes == [103, 105]


def test_a_wide_carry_step_leaves_the_best_code_beside_the_rounded_one():
    d = _decide("carry_neighbour")
    assert round(d.solved) == 64 and d.code == 63


@pytest.mark.parametrize("name,codes", [("line_beyond_127", [126, 127]),
                                        ("line_below_0", [0, 1])])
def test_a_solved_code_out_of_range_is_refused_by_the_verification(name, codes):
    plan = _decide(f"{name}_plan")
    assert not 0 <= plan.solved <= 127
    assert plan.codes == codes
    with pytest.raises(trim.Refusal, match="verified error .* out of this die's reach"):
        _decide(name)


def test_the_bound_is_half_the_largest_step_plus_one_count():
    assert trim.bound_pct(trim.Setup(4096, 1e6)) == pytest.approx(0.5 + RESOLUTION_PCT)


# DR-24: the bound compared in whole counts, an exact tie accepted on either
# side (in floating point the 1000-cycle ties read 0.5125000000000046% against
# 0.5125% and were refused); one count beyond it is refused

@pytest.mark.parametrize("window", [1000, 3000])
@pytest.mark.parametrize("side,code", [("low", 63), ("high", 64)])
def test_an_exact_tie_at_the_bound_is_accepted(window, side, code):
    d = _decide(f"tie_{window}_{side}")
    setup = trim.Setup(window, 1e6)
    assert d.code == code
    assert abs(d.freq_hz * window / 1e6 - 8 * window) == trim.bound_count(setup)


@pytest.mark.parametrize("window", [1000, 3000])
def test_one_count_beyond_the_bound_is_refused(window):
    with pytest.raises(trim.Refusal, match="verified error -0.5"):
        _decide(f"tie_{window}_beyond")


# (b) unequal readings in both orders

@pytest.mark.parametrize("name", ["unequal_first_larger", "unequal_first_smaller"])
def test_readings_more_than_one_count_apart_are_refused(name):
    with pytest.raises(trim.Refusal, match="readings of code 40 differ by 2 counts"):
        _decide(name)


def test_readings_within_one_count_are_averaged():
    d = _decide("unequal_within_one_count")
    assert d.code == 76
    # code 76 read n and n + 1: the error of n + 0.5 counts
    n76 = 32757
    assert d.error_pct == pytest.approx(100 * ((n76 + 0.5) * 1e6 / 4096 / 8e6 - 1))


# (c) missing or garbled counter data, which must fail

REFUSED = {
    "missing_verify": "missing verify count at code 77",
    "missing_line_code": "no count at line code 104",
    "empty": "empty",
    "header_only": "no readings",
    "missing_column": "5 fields, expected 6",
    "stalled": r"stalled count at code 77 .*a missing count",
    "stalled_not_a_flag": "stalled flag 'x' is not 0 or 1",
    "missing_count": "empty field",
    "bad_header": "header 'code,counts,",
    "non_integer": "count '32757.5' is not an integer",
    "non_numeric": "ref_hz '1MHz' is not a number",
    "negative": "negative count",
    "saturated_65535": r"saturated count at code 104 \(count 65535, overflow 0\)",
    "overflow_flag": r"saturated count at code 104 \(count 36519, overflow 1\)",
    "count_above_16bit": "does not fit the 16-bit counter",
    "overflow_not_a_flag": "overflow flag '2' is not 0 or 1",
    "freq_below_4mhz": "3.9062 MHz, outside the plausible 4..16 MHz",
    "freq_above_16mhz": "16.8916 MHz, outside the plausible 4..16 MHz",
    "code_128": "code 128 is outside 0..127",
    "code_minus1": "code -1 is outside 0..127",
    "carry_too_wide": r"verified error -0.95\d*% at code 63 .* exceeds 0.50305%",
    "mixed_windows": "different counter settings",
    "mixed_ref": "different counter settings",
    "wrong_sense": "a higher code must give a shorter half period",
    "extra_code": "code 50, which the procedure does not ask for",
}


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_missing_or_garbled_data_is_refused(name):
    with pytest.raises(trim.Refusal, match=REFUSED[name]):
        _decide(name)


def test_an_empty_or_absent_file_is_refused(tmp_path):
    (tmp_path / "zero.csv").write_text("")
    with pytest.raises(trim.Refusal, match="empty"):
        trim.decide_file(tmp_path / "zero.csv")
    with pytest.raises(trim.Refusal, match="cannot read"):
        trim.decide_file(tmp_path / "absent.csv")


# the command line

def _cli(*args):
    return subprocess.run([sys.executable, "-m", "weavosc.trim", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_the_code_of_an_accepted_file():
    p = _cli(CASES / "line_tt.csv")
    assert p.returncode == 0, p.stderr
    assert "code = 76\n" in p.stdout
    assert "error_pct = -0.03357\n" in p.stdout
    assert p.stderr == ""


def test_command_prints_the_codes_to_count_next():
    p = _cli(CASES / "line_tt_plan.csv")
    assert p.returncode == 3, p.stderr
    assert "next = 75 76 77\n" in p.stdout
    assert not any(l.startswith("code =") for l in p.stdout.splitlines())


def test_command_refuses_with_no_code():
    p = _cli(CASES / "unequal_first_larger.csv")
    assert p.returncode == 1
    assert p.stdout == ""
    assert p.stderr.startswith("trim refused: readings of code 40 differ by 2 counts")


def test_command_usage():
    assert _cli().returncode == 2

"""The production trim procedure: one die's trim code from its counter readings.

    python3 -m weavosc.trim COUNTFILE

The tester counts CLK with the control logic's frequency counter over a
window of reference cycles and writes one reading a line to COUNTFILE, CSV
with this header line:

    code,count,window,ref_hz,overflow,stalled

code is the trim code applied (integer 0..127), count the counter's result
(integer; the 16-bit counter saturates at 65535), window the counting window
in reference cycles (positive integer), ref_hz the reference frequency in Hz
(positive), overflow the counter's overflow flag (0 or 1), stalled its stalled
flag (0 or 1: the count ended because CLK stopped, EN low or a dead clock). A reading is the
frequency count * ref_hz / window, to one count: ref_hz / window Hz (4096
cycles of 1 MHz: 32768 counts at 8 MHz, about 30 ppm a count). Lines starting
with # are comments; blank lines are ignored. Every reading of a file must
have the same window and reference frequency: one die is counted with one
counter setting, and its readings are compared in counts.

The procedure (architecture, Production trim; design review DR-9 and the
second review's case 1):

1. count the line codes 40 and 104;
2. solve the half-period line through them for 8 MHz and round the code
   into 0..127 (a die whose solved code lies beyond the range is verified at
   the end of the range, where the bound refuses it);
3. count that code and both its neighbours in 0..127 (a code already counted
   is not counted again);
4. keep the one nearest 8 MHz; accept it only if its error is within half the
   largest permitted step (0.5%) plus the counter's resolution, compared in
   whole counts so that an exact tie is decided exactly, and accepted (DR-24).

The command is stateless over the file. Given the line codes only, it prints
the codes to count next (`next = 76 77 78`, exit 3). Given those too, it
prints `code = N` and the verified error (exit 0). It refuses (exit 1, the
reason on stderr, no code printed): an empty or garbled file (bad header, a
missing or extra field, a non-numeric field, mixed windows or reference
frequencies, an overflow or stalled flag not 0 or 1, a count above 16 bits); a code
outside 0..127; a missing, non-integer, negative or saturated count (65535 or
the overflow flag set); a stalled count (the stalled flag set: a missing count); a count outside the plausible 4..16 MHz; two readings
of one code more than one count apart (readings within one count are
averaged); a line of the wrong sense; a verify count missing, or a reading at
a code the procedure does not ask for; a verified error above the bound.
Exit 2 is a wrong command line.
"""

import collections
import fractions
import math
import re
import sys

from . import CODE_MAX, CODE_MIN, F_TARGET_HZ, trimline

HEADER = "code,count,window,ref_hz,overflow,stalled"
LINE_CODES = (40, 104)
COUNT_MAX = 65535  # the 16-bit counter saturates here
F_PLAUSIBLE_HZ = (4.0e6, 16.0e6)
MAX_STEP_PCT = 1.0  # specification: no step exceeds 1%

Reading = collections.namedtuple("Reading", "code count window ref_hz overflow stalled where")
Setup = collections.namedtuple("Setup", "window ref_hz")
Plan = collections.namedtuple("Plan", "solved codes")
Decision = collections.namedtuple("Decision", "solved code freq_hz error_pct bound_pct")

_INT = re.compile(r"^[+-]?[0-9]+$")


class Refusal(trimline.TrimError):
    """The readings give no code that may ship."""


def _int(text, what, where):
    if not _INT.match(text):
        raise Refusal(f"{where}: {what} {text!r} is not an integer")
    return int(text)


def _reading(fields, where):
    if len(fields) != 6:
        raise Refusal(f"{where}: {len(fields)} fields, expected 6 ({HEADER})")
    code_s, count_s, window_s, ref_s, overflow_s, stalled_s = (f.strip() for f in fields)
    if any(f == "" for f in (code_s, count_s, window_s, ref_s, overflow_s, stalled_s)):
        raise Refusal(f"{where}: an empty field (missing reading)")
    code = _int(code_s, "code", where)
    count = _int(count_s, "count", where)
    window = _int(window_s, "window", where)
    try:
        ref_hz = float(ref_s)
    except ValueError:
        raise Refusal(f"{where}: ref_hz {ref_s!r} is not a number") from None
    if overflow_s not in ("0", "1"):
        raise Refusal(f"{where}: overflow flag {overflow_s!r} is not 0 or 1")
    if stalled_s not in ("0", "1"):
        raise Refusal(f"{where}: stalled flag {stalled_s!r} is not 0 or 1")
    if window <= 0:
        raise Refusal(f"{where}: window {window} is not a positive number of cycles")
    if not (math.isfinite(ref_hz) and ref_hz > 0):
        raise Refusal(f"{where}: ref_hz {ref_s} is not a positive frequency")
    if count > COUNT_MAX:
        raise Refusal(f"{where}: count {count} does not fit the 16-bit counter")
    return Reading(code, count, window, ref_hz, overflow_s == "1", stalled_s == "1", where)


def parse(text, name="counter file"):
    """The readings of a counter file's text, and the one counter setting they share."""
    lines = [(n, l.strip()) for n, l in enumerate(text.splitlines(), 1)]
    lines = [(n, l) for n, l in lines if l and not l.startswith("#")]
    if not lines:
        raise Refusal(f"{name}: empty (no header, no readings)")
    n, header = lines[0]
    if [h.strip() for h in header.split(",")] != HEADER.split(","):
        raise Refusal(f"{name}:{n}: header {header!r}, expected {HEADER!r}")
    readings = [_reading(l.split(","), f"{name}:{k}") for k, l in lines[1:]]
    if not readings:
        raise Refusal(f"{name}: no readings")
    setups = {Setup(r.window, r.ref_hz) for r in readings}
    if len(setups) > 1:
        raise Refusal(f"{name}: readings with different counter settings: " + ", ".join(
            f"{s.window} cycles of {s.ref_hz:g} Hz" for s in sorted(setups)))
    return readings, setups.pop()


def resolution_hz(setup):
    """One count, in Hz."""
    return setup.ref_hz / setup.window


def frequency_hz(count, setup):
    return count * resolution_hz(setup)


def check(r, setup):
    """Refuse a reading that is out of range, saturated or implausible."""
    if not CODE_MIN <= r.code <= CODE_MAX:
        raise Refusal(f"{r.where}: code {r.code} is outside {CODE_MIN}..{CODE_MAX}")
    if r.count < 0:
        raise Refusal(f"{r.where}: negative count {r.count}")
    if r.stalled:
        raise Refusal(f"{r.where}: stalled count at code {r.code} (the counter's clock "
                      "stopped: EN low or a dead CLK), a missing count")
    if r.overflow or r.count == COUNT_MAX:
        raise Refusal(f"{r.where}: saturated count at code {r.code} "
                      f"(count {r.count}, overflow {int(r.overflow)})")
    f = frequency_hz(r.count, setup)
    lo, hi = F_PLAUSIBLE_HZ
    if not lo <= f <= hi:
        raise Refusal(f"{r.where}: count {r.count} at code {r.code} is {f / 1e6:.4f} MHz, "
                      f"outside the plausible {lo / 1e6:g}..{hi / 1e6:g} MHz")


def counts_by_code(readings, setup):
    """{code: mean count}; readings of one code must agree within one count."""
    by_code = collections.defaultdict(list)
    for r in readings:
        check(r, setup)
        by_code[r.code].append(r.count)
    for code, counts in by_code.items():
        if max(counts) - min(counts) > 1:
            raise Refusal(f"readings of code {code} differ by {max(counts) - min(counts)} "
                          f"counts ({', '.join(map(str, counts))}), more than the "
                          "counter's resolution of one count")
    return {code: fractions.Fraction(sum(c), len(c)) for code, c in by_code.items()}


def plan(counts, setup):
    """The solved code and the codes to verify, from the line codes' counts."""
    missing = [c for c in LINE_CODES if c not in counts]
    if missing:
        raise Refusal(f"no count at line code {', '.join(map(str, missing))}")
    (c1, c2) = LINE_CODES
    try:
        solved = trimline.solve(c1, frequency_hz(counts[c1], setup),
                                c2, frequency_hz(counts[c2], setup))
    except trimline.TrimError as exc:
        raise Refusal(str(exc)) from None
    code = trimline.nearest_code(solved)
    return Plan(solved, [c for c in (code - 1, code, code + 1) if CODE_MIN <= c <= CODE_MAX])


def bound_pct(setup):
    """Half the largest permitted step plus the counter's resolution at 8 MHz."""
    return 0.5 * MAX_STEP_PCT + 100.0 * resolution_hz(setup) / F_TARGET_HZ


def target_count(setup):
    """8 MHz in counts of this counter setting, exactly."""
    return fractions.Fraction(F_TARGET_HZ) * setup.window / fractions.Fraction(setup.ref_hz)


def bound_count(setup):
    """bound_pct in counts, exactly: half the largest step of the target count, plus one."""
    return fractions.Fraction(MAX_STEP_PCT) / 200 * target_count(setup) + 1


def decide(counts, setup):
    """A Plan while verify counts are wanted, else the Decision; Refusal otherwise."""
    p = plan(counts, setup)
    extra = sorted(set(counts) - set(LINE_CODES) - set(p.codes))
    if extra:
        raise Refusal(f"readings at code {', '.join(map(str, extra))}, which the procedure "
                      f"does not ask for (line codes {LINE_CODES[0]}, {LINE_CODES[1]}; "
                      f"verify {' '.join(map(str, p.codes))})")
    todo = [c for c in p.codes if c not in counts]
    if todo and set(counts) <= set(LINE_CODES):
        return Plan(p.solved, todo)
    if todo:
        raise Refusal(f"missing verify count at code {', '.join(map(str, todo))} "
                      f"(verify {' '.join(map(str, p.codes))})")
    off = {c: counts[c] - target_count(setup) for c in p.codes}
    err = {c: trimline.error_pct(frequency_hz(counts[c], setup)) for c in p.codes}
    best = min(p.codes, key=lambda c: (abs(off[c]), c))
    bound = bound_pct(setup)
    if abs(off[best]) > bound_count(setup):
        where = ("" if CODE_MIN <= p.solved <= CODE_MAX else
                 f", outside {CODE_MIN}..{CODE_MAX}: 8 MHz is out of this die's reach")
        raise Refusal(f"verified error {err[best]:+.4f}% at code {best} (best of "
                      f"{' '.join(map(str, p.codes))}) exceeds {bound:.5f}% "
                      f"(solved code {p.solved:.3f}{where})")
    return Decision(p.solved, best, frequency_hz(counts[best], setup), err[best], bound)


def decide_file(path):
    """decide() on the counter file at `path`."""
    try:
        text = open(path).read()
    except OSError as exc:
        raise Refusal(f"cannot read counter file: {exc}") from None
    readings, setup = parse(text, str(path))
    return decide(counts_by_code(readings, setup), setup)


def main(argv):
    if len(argv) != 2 or argv[1].startswith("-"):
        print("usage: python3 -m weavosc.trim COUNTFILE", file=sys.stderr)
        return 2
    try:
        result = decide_file(argv[1])
    except trimline.TrimError as exc:
        print(f"trim refused: {exc}", file=sys.stderr)
        return 1
    print(f"solved_code = {result.solved:.3f}")
    if isinstance(result, Plan):
        print(f"next = {' '.join(map(str, result.codes))}")
        return 3
    print(f"code = {result.code}")
    print(f"error_pct = {result.error_pct:.5f}")
    print(f"bound_pct = {result.bound_pct:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

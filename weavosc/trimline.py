"""The trim line: a straight line through two counts.

    t_half(code) = C_eff * R_T(code) * I_TH / I_CH + t_d,
    R_T(code)    = R_FIX + (127 - code) * R_LSB,

so the half period is close to linear in the code; it bends away from a line
toward the ends of the range and at skewed processes. The procedure uses the
straight line through two frequency counts at two codes, and the code for
8 MHz is where that line meets t_half = 1 / (2 * 8 MHz) (architecture,
Principle; DR-11).
"""

from . import CODE_MAX, CODE_MIN, F_TARGET_HZ


class TrimError(ValueError):
    """The counts don't describe a usable trim line."""


def half_period(freq_hz):
    """t_half in seconds of a clock of freq_hz."""
    if not freq_hz > 0:
        raise TrimError(f"frequency must be positive, got {freq_hz!r}")
    return 0.5 / freq_hz


def line(c1, f1, c2, f2):
    """(t0, slope) of t_half = t0 + slope * code through two counts."""
    if c1 == c2:
        raise TrimError("the two counts must be at different codes")
    t1, t2 = half_period(f1), half_period(f2)
    slope = (t2 - t1) / (c2 - c1)
    if not slope < 0:
        raise TrimError("a higher code must give a shorter half period "
                        f"(codes {c1}, {c2}: {f1:.6g} Hz, {f2:.6g} Hz)")
    return t1 - slope * c1, slope


def solve(c1, f1, c2, f2, f_target=F_TARGET_HZ):
    """The real-valued code at which the line gives f_target."""
    t0, slope = line(c1, f1, c2, f2)
    return (half_period(f_target) - t0) / slope


def nearest_code(code):
    """Round a real code to the nearest integer code in range."""
    return int(min(CODE_MAX, max(CODE_MIN, round(code))))


def error_pct(freq_hz, f_target=F_TARGET_HZ):
    """Frequency error from the target, in percent."""
    return 100.0 * (freq_hz / f_target - 1.0)

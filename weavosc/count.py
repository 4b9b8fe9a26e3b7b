"""The count: four whole periods of the macro from its oscillating state.

benches/count.sp starts the macro as it oscillates (design review DR-17:
supply up, CA released at 0 V, CB held, latch resolved) and counts four whole
periods from the first CLK rise after TSETTLE_S. The settle bench measures,
from exactly that start, how far such a count lies from a long final value;
the trim bench (and the model bench, release 0.3) count with these values.
"""

TSETTLE_S = 0.6e-6  # settle bench, slow, code 0: 0.0087% with four periods after 0.6 us (design notes 90)
# the run ends after 5.5 periods at the lowest frequency a count may meet
# (code 1 of the slow process at 27 C, 1.2 V: 5.22 MHz, release 0.6's trim
# range); a slower clock leaves the count unmeasured, which fails the run
F_LOWEST_HZ = 5.0e6
TSTOP_S = TSETTLE_S + 5.5 / F_LOWEST_HZ
# the settle bench's long final value: 16 periods from TLATE_S
TLATE_S = 3.0e-6
TSTOP_LATE_S = TLATE_S + 17.5 / 5.0e6  # code 0 at slow: 5.25 MHz


# a count whose clock is known to be at least f_min ends after nine periods of
# f_min; the trim bench knows that bound from counts it has made
F_MARGIN = 0.9


def params(code, late=False, f_min_hz=None):
    """The .param values of one count at `code` (the late count too if `late`);
    with `f_min_hz` the run ends after 5.5 periods of that frequency."""
    tstop = TSTOP_S if f_min_hz is None else TSETTLE_S + 5.5 / max(f_min_hz, F_LOWEST_HZ)
    p = {"code": str(int(code)), "tsettle": f"{TSETTLE_S:.4g}",
         "tstop": f"{tstop:.4g}", "tlate": "0"}
    if late:
        p.update(tstop=f"{TSTOP_LATE_S:.4g}", tlate=f"{TLATE_S:.4g}")
    return p

# weavosc design notes

Each design failure met while building weavosc: what failed, its cause, its
fix, and the run that showed it. Runs are `signoff sim signoff/weavosc.toml
BENCH --corner C` from the project root unless a note says otherwise; "scratch"
runs were plain ngspice decks outside the project, written while sizing a
block, and are not kept.

## Release 0.1

### weavosc_ref

1. **Cascodes sized against the wrong device.** The first NMOS cascodes were
   sized against one unit finger, not against the small device M1 (12x M1's
   W/L instead of 4..6x). Cause: a misreading of "4..6x the small device"
   (DR-5). Fix: 4x, 5x and 6x of M1 were compared; 6x at the units' long L was
   kept. Run: scratch sizing sweep at tt, slow and fast.
2. **M2 margin short of DR-5.** With the 6x cascodes split in six fingers, M2's
   V_DS - V_DSsat was 65 mV at tt and 52 mV at slow. Cause: narrow lv NMOS
   fingers have a higher threshold, which lowers the cascodes' sources. Fix:
   single-finger cascodes (w=18u l=5u): 103 / 91 / 145 mV at tt / slow / fast.
   Run: `refout --corner tt`, then scratch runs with 1, 2 and 6 fingers.
3. **Start-up leaking at the operating point.** With the injectors' sources on
   VSS their leakage at fast (105 C) was about 31 nA, 0.93% of I_REF against
   the 1% bound (DR-6). Cause: only about 14 mV of V_GS below threshold at
   105 C. Fix: injector sources on VGN, so their V_GS is about -0.3 V at the
   operating point: 5e-5% at fast. Run: scratch start-up deck at fast;
   `startstate --corner fast` prints startup_off_pct.
4. **A lock-up state found by analysis.** Sensing VGN alone, a charged and
   floating VGN with the cascodes off would hold the start-up off. Fix: the
   sense is a cascoded one-unit copy of M1 (gates on VGN and VNC), so the
   start-up releases only when both are up. Run: scratch decks forcing each
   internal node high or low, at all corners: all start.
5. **'timestep too small' on the 1 ms ramp.** startstate at slow stopped 436 us
   into the ramp (VDD about 0.47 V, as the ramped copy turns on) with a 1 us
   maximum step under gear integration. Fix: a 0.1 us maximum step. Run:
   `startstate --corner slow`.
6. **Start-up pull-up gated on VNC (rejected).** It saved current, but a
   forced-state run stopped the same way at slow: a falling VNC coupled VGN to
   -0.25 V. Fix: the pull-up's gate is on VGN. Run: scratch forced-state decks
   at slow.

### weavosc_mirror

7. **Mirror outputs dead.** The cascode gates sat on an internal net VBPC not
   tied to the IREFC port, so the cascodes had no bias: outputs 0.05 uA. Fix:
   the bias devices and the cascode gates are on IREFC. Run: `mirror --corner
   fast`.
8. **Mirror bench errors.** ngspice read `$d.nsg13_lv_pmos` as one variable
   name, and vectors made with `let` after one `op` were not visible after the
   next. Fix: `{$d}`, and `op1.` / `op2.` plot prefixes. Run: `mirror --corner
   fast`.

### weavosc_rtrim

9. **R_FIX at the bottom of the chain.** Tried to lower the open switches'
   leakage; the closed switches' gate current (about 4 nA per 30 um at ff,
   105 C) then flowed through R_FIX and raised R_T by 1.46% at code 127. Fix:
   segments below R_FIX, R_FIX on top. Run: scratch deck at fast.
10. **Open-switch leakage at 105 C.** With equal 30 um switches and the MSB at
    the bottom, leakage moved R_T by -0.17% at ff, 105 C. Fix: MSB on top,
    narrower switches for bits 4..6: -0.05..-0.08% at codes 0..23 (where the
    fast process trims). Run: scratch deck at fast.

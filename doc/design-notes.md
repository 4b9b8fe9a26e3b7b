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

### weavosc_comp and weavosc_latch

11. **First comparator draft slow.** With the output node X on the INP side and
    diode clamps at L = 2 um, t_d was 8.41 ns and X rested at the tail voltage;
    the clamps' threshold was too high to act. Fix: X on the INN side, where it
    rests at VSS, so the delay does not follow V_TH. Run: `compdelay --corner
    tt` (first version of the bench, fixed 0.20 V threshold).
12. **Offset spread of small loads.** NMOS loads of 0.5u/0.5u gave an offset
    sigma of 7.47 mV. Fix: larger loads. Run: `compoffset --corner tt`, 20
    samples.
13. **Delay following V_TH.** With 0.6u/2u loads the offset sigma was 2.95 mV,
    but at fast td was 4.87 ns at V_TH = 0.20 V and 7.09 ns at 0.45 V: V_Y sat
    above INN + V_SG - V_SD,sat and the input device left saturation at low
    V_TH. Fix: 2u/1u loads. Run: `compdelay --corner fast` (first version).
14. **Bench mechanics.** compdelay printed nothing for two measures (a level
    computed before a later transient was not visible to it); a parameter
    without braces was refused by `--at`; `>` in lockup_latch was read as a
    redirect and `.ic` is not allowed inside `.control`. Fixes: recompute
    after each run, `{irtc}`, `gt`/`eq`, `.ic` in the netlist with `tran ...
    uic`. Runs: `compdelay`, `lockup_latch --corner tt`.
15. **t_d longer than the plan.** The comparator and latch take 8.3 ns at tt,
    27 C (6.6..9.6 ns over corners and temperature at 1.08 V), against the
    planned 4..6 ns: almost all of it is X slewing with about 50 uS of gm into
    about 15 fF at a 4 uA tail. Not a failure of a limit: the timing
    capacitors were sized for the measured t_d (item 18), and t_d falls with
    temperature (8.28 to 7.57 ns at tt from 27 to 105 C, 1.08 V), which offsets
    part of rppd's rise as DR-3 intends. Run: `compdelay --corner tt --at
    vdd=1.08 --at temp=-20` (and 27, 105; slow and fast).

### Whole oscillator

16. **'timestep too small' at the reference's node D1.** Whole-oscillator
    transients stopped at random times in steady oscillation (0.6..3.3 us) in
    about 5 of 69 runs of `osc` over tt, slow and fast (nominal, codes 1 and
    126, 20 samples each), always naming xdut.xref.xcore.d1; the step falls
    from 1 ns to 1e-21 s at once, so Newton fails for every step size. Tried
    without a cure (each run from `osc` at a corner, or seeded copies of its
    decks, 8 or 16 seeds a variant): gear or trap integration, itl4 = 100,
    rshunt = 1e10, abstol = 1e-11 with vntol = 1e-5, gmin, 10..20 fF on D1, M1
    as one finger, a narrower or shorter M1C, removing M1C (the trouble moved
    to VGN), and a start-up sense without its stacked middle node (kept: two
    single sense devices, see weavosc_ref's header). trap with reltol = 1e-4
    stayed as the integration setting: its tt frequency was within 0.007% of
    trap at reltol = 1e-5, where gear at reltol = 1e-3 was 0.16% off.
    Cause, found by tracing the model evaluations of 12 failing runs (a
    preloaded wrapper around the model calls that leaves the numerics alone:
    failure times unchanged): at a comparator or latch edge a Newton guess runs
    off to megavolts; the kit's compiled PSP model has no voltage limiting and
    returns NaN there, and every retry with a smaller step starts from that NaN.
    ngspice then names the first node it checks, which is D1 (moving the
    reference's instance to the end of the top made it name the mirror's first
    node instead, at a similar rate: 8 of 90 against 5 of 90 seeded runs).
    Every change that "fixed" a single deck only moved the trajectory; a
    0.5 ns largest step still failed 2 of 90. No circuit change was found to
    cure it. Fix in the benches: the whole-oscillator benches (osc, startup,
    lockup, lockup_mid, and the trim bench's runs) run through
    weavosc/spice.py, which repeats a run stopped by 'timestep too small' with
    its largest step scaled by 0.9, 0.8, 0.7 and fails if all stop; every
    figure comes from one whole, completed simulation with the same header,
    seed and netlist. Runs: seeded copies of the `osc` decks, seeds 1..30 at
    each corner (5 of 90 failed), the same with the reference moved (8 of 90),
    and with a 0.5 ns largest step (2 of 90).
17. **V_TH kicked by the comparators.** The first whole-oscillator plot
    (`make sim`) showed V_TH swinging from 0.168 to 0.229 V around its 0.209 V
    mean: each comparator's tail follows its ramp and falls at reset, and
    couples into VTH through the input pair's C_gs, into the bare 52 kohm node.
    The frequency at tt, code 64 was 3.6% lower than with a filter. Fix: a
    2 pF cap_cmim from VTH to VSS in weavosc_rtrim (tau = 105 ns at code 64):
    ripple 2.9 mV; 4 pF moved the frequency only 0.15% more. Runs: plain
    ngspice copies of the `osc --corner tt` deck with 0, 1, 2 and 4 pF.
18. **Trim range re-centred.** With t_d about 8..9 ns and the V_TH filter, the
    first timing capacitors (853 um^2 each) put code 64 at 6.2 MHz. Fix:
    686 um^2 each: code 64 runs at 7.76 MHz at tt; code 126 gives 8.21 MHz at
    slow and code 1 gives 7.80 MHz at fast, so both reach 8 MHz with a step to
    spare. Run: `osc --corner tt|slow|fast --samples 0`.

### Trim bench

19. **One mismatch draw for a sample's trim and measurement runs (shown once,
    as the issue asks).** Every run of a sample includes the same
    $SIGNOFF_HEADER (models, seed) and $SIGNOFF_NETLIST; trim runs append
    only `.temp 27`, `.param vdd=1.2` and `.param code=N`. Run: `signoff sim
    signoff/weavosc.toml trim --corner tt --samples 2 --at vdd=1.2 --at
    temp=27`, so that the measurement point equals the trim point. Sample 1
    (seed 1, mismatch models) solved code 78.4, verified code 78 at 7.98029 MHz
    and, half a step off, its neighbour 79 at 8.00770 MHz; the measurement run
    of code 79 gave 8.00770 MHz again. Sample 2 (seed 2) verified code 77 at
    8.00329 MHz and measured 8.00329 MHz. The nominal run: code 73 at 8.00381
    MHz both times. Different samples differ (codes 77 to 79), the runs of one
    sample agree to the last printed digit: they draw the same mismatch.
20. **Retry classification too narrow.** The first whole signoff run (17 min)
    left 48 of 120 mismatch trim points unmeasured: the retry of note 16 was
    taken only when every error line was the stopped transient's own, but a
    stopped run also prints follow-on errors (missing vectors, invalid
    right-hand sides). Fix: a run is repeated whenever it printed 'timestep
    too small'. Run: `signoff run signoff/weavosc.toml` (first whole run), then
    the failing deck of tt, -20 C, 1.08 V, sample 2 through weavosc/spice.py:
    completed at the first scaled step (0.9).
21. **The DR-8 fault was not counted as caught.** Planted as a patch that drops
    the trim runs' 27 C / 1.2 V override, with `fails = "spec:trim_point_temp"`:
    the trim bench read -20 C where it asked 27 C and exited non-zero at all 18
    points, which signoff counts as runs with no value (an error), not as a
    row going from pass to fail. Fix: the fault's catch is the bench's own test
    (tests/test_trimbench.py), which fails on the patched copy; the bench
    still exits non-zero on a wrong point, as DR-8 asks. Run: `signoff run
    signoff/weavosc.toml` (second whole run, faults: 0 of 1), then `signoff run
    signoff/weavosc.toml --only faults` (1 of 1).

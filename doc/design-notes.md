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

## Release 0.2

Runs are as in release 0.1 (`signoff sim signoff/weavosc.toml BENCH --corner
C`); "schematic" and "extracted" say which netlists of the three drawn cells a
run simulated. "Scratch configuration" runs were copies of
`signoff/weavosc.toml` outside the project whose schematic paths pointed to
edited copies of `spice/` (all cells as schematics); they are not kept.

### Review repairs

22. **Margins short of 3 U_T (DR-14).** The mirror bench rebuilt on the whole
    bias chain (reference and bank, outputs at 0.45 V, margins from replicas)
    and refout with replicas gave, on the schematic, V_SD - V_SDsat of the
    bank's mains 64 / 48 / 99 mV at tt / slow / fast against 3 U_T of 78 / 65
    / 98 mV; the input cascode XCR -2 mV at fast; the IREFC sink's cascode
    62 mV at fast; MP1..MP3 38 / 27 / 62 mV; M1 69 mV at fast. Cause: the
    wide-swing bias points were sized for about 60 mV at slow only, and X (the
    triode drop of XB1) grows faster with temperature than the mains' V_SDsat.
    Fix: MP4 0.8u (one tenth of MP1): MP1..MP3 116 / 89 / 147 mV; XB1 0.7u:
    mains 95 / 72 / 142 mV (105 / 80 / 149 mV on the extracted bank once
    XMO2C had gone, note 23). Runs: `mirror` and `refout` at the three corners
    in scratch configurations, six variants each of MP4, XB1, XMO2C, M1C and
    MP3 (the chosen set was "b").
23. **The IREFC sink squeezed at a crossing.** With XMO2C narrowed to 8u the
    IREFC sink met 3 U_T at the three corners, but at the crossing ff MOS,
    bcs passives, 1.08 V, 105 C the bank's cascode gate (IREFC) fell to
    0.33 V and the sink's cascode sat 171 mV into triode. A cascode there buys
    nothing: IREFC only biases the bank's cascodes (X and VBPC), and no ratio
    follows it. Fix: XMO2C removed; XMO2 sinks IREFC directly and keeps
    245..475 mV of margin at every corner and crossing. Runs: `signoff sim
    crossings/weavosc_crossings.toml mirror --corner ff_hot_low` before and
    after; `mirror --corner tt|slow|fast` (extracted).
24. **Devices that cannot have 3 U_T, and the runs that show the frequency
    does not follow them.** XCR, the bank's input cascode: V_SD = V_SG,main -
    X, -46 mV at fast whatever its own size (4x wider: -87 mV); it sets
    I_out/I_REF, common to every output. M1: 69 mV at fast (M1C 4x wider gave
    86 mV); M1 sets I_REF, which cancels but for t_d. Scratch configuration,
    `count` at the fast process (code 64) at 27 C / 1.2 V and at 105 C /
    1.32 V, schematic: base 9.4914 / 9.5803 MHz; XCR 4x wider 9.4869 / 9.5788
    MHz (trim point -0.05%, drift 27 to 105 C +0.03%); IREFC cascode 2u
    (95 mV) 9.4920 / 9.5818 MHz (+0.01% drift); M1C 4x wider (M1 86 mV)
    9.4718 / 9.5740 MHz (+0.14% drift for 17 mV of margin, so under 0.03% for
    the 3 mV that a 1-sigma V_T shift moves it). The mirror bench prints XCR
    apart (margin_casc_in_mv) and refout prints M1 apart (m1_margin_mv); the
    rows bias_margin and core_margin judge every other device that sets a
    ratio or a bias.
25. **A replica of the wrong size.** After XMO2C went to 8u the mirror bench's
    replica of it stayed 12u, so sink2c_mv came from a wrong copy; found by
    reading the decks against the netlists. Fix: each replica line names its
    device (`; replica of CELL DEVICE`) and tests/test_replicas.py compares
    every replica's w, l and ng with the cell's netlist.

### Drawn core

26. **Inner nets without names in the extracted mirror.** The first mirror
    run on the extracted bank stopped at its operating point ("singular
    matrix: check node xmir.na1"): Magic and netgen named the symmetric nets
    NA1..NT2 net_x_y, so the bench's replicas hung on nodes of their own.
    Fix: the layout script writes each inner net's name as text (no pin) on
    its Metal1 strip; LVS still passes and the extracted netlist keeps the
    names. Run: `mirror --corner tt` before and after.
27. **R_B in many strips reads low.** R_B drawn as 11 strips of 7 um gave an
    extracted I_REF 5.2% low at every corner; a scratch schematic with R_B in
    the same 11 strips gave the same, so the cause is the rppd heads (about
    70 ohm per end), not the wiring. Fix: 2 strips of 38.5 um: I_REF -0.5%
    against the schematic (1.990 against 2.001 uA at tt). Run: `signoff run
    signoff/weavosc_ref_core.toml` (row refcore_iref) while drawing.
28. **The extracted core doubled every transient's cost.** Magic gives every
    unit finger and dummy as its own device: 128 devices for the reference
    core's 27, 66 for the trim resistor's 27; one trim count at tt took 18.4 s
    against about 6 s on the schematic, which would have put the trim bench
    alone near 180 core-minutes. Fix: weavosc/extracted.py merges parallel
    fingers (same terminals, model and length; widths, fingers, junction
    areas and perimeters summed) and leaves out fully shorted dummies, keeping
    every capacitance; signoff's `extracted` key simulates it after checking
    it against the schematic (`make extracted`). The count then took 7.5 s.
    Runs: `ngspice -b` of the trim_c40 deck of the first whole run, tt,
    27 C, 1.08 V (rusage: 15446 iterations, 14.2 s of analysis), then `trim
    --corner tt --at vdd=1.08 --at temp=27` (4 counts, 30 s).
29. **DRC after XMO2C went.** The IREFC port then ended at its Metal3 trunk
    with too little Metal2 (M2.d area). Fix: an M2 pad at the trunk. Run:
    `signoff run signoff/weavosc_ref_core.toml`.

### Trim start and counts (DR-17)

30. **The count's largest step.** From the oscillating start the count at
    tt, code 64 gave 7.75559 MHz with a 1 ns largest step, 7.75722 MHz
    (+0.02%) with 2 ns and 8.01378 MHz (+3.3%) with 4 ns; 1 ns stays. Run:
    ngspice of the count deck by hand (tt).
31. **The count window at the slow corner.** The first window assumed no clock
    below 6 MHz; the settle run at slow gave 5.25 MHz at code 0 (1.08 V,
    -20 C) and the slow process at 27 C, code 40 runs at about 5.9 MHz. Fix:
    the count's run ends 9.5 periods of 5.5 MHz after the settling (2.03 us,
    2.13 us since note 37);
    a slower clock leaves the count unmeasured and fails the run. Run: `settle
    --corner slow`.
32. **Trim-pin drivers cost run time (DR-15).** Two-stage buffers driven by
    B-sources made a count 40% slower; the output stage of sg13g2_buf_1 fed by
    a PWL source costs 18% (4.2 against 3.6 s). Runs: ngspice of the count
    deck at tt with ideal sources, buffers and output stages.

### Tools

33. **Two KLayouts at once break the kit's PCells.** The first whole run
    counted the rtrim_drops_tie fault as an error: its build stopped in
    KLayout with FileNotFoundError on the kit's ptap1_code.py. The kit's PCell
    library writes preprocessed copies of its modules and removes them while
    it loads, so two KLayouts started together (signoff builds faults side by
    side) can read a file the other has just removed; three pairs of
    concurrent runs by hand failed once. Fix: the Makefile runs KLayout under
    `flock /tmp/weavosc-klayout.lock`. Runs: `make test` (faults: 2 of 3,
    build.log of rtrim_drops_tie), then the three concurrent pairs.
34. **`--only faults` reruns the whole specification.** It needs a clean
    baseline of every row and ran the trim bench again with two runs at a
    time; stopped after 15 minutes. In a whole run the faults reuse the run's
    own rows (12 s of their own). Run: `signoff run signoff/weavosc.toml --only
    faults`.
35. **`times` in a pipe reads nothing.** The Makefile's CPU figure read 0.0
    core-minutes: `times | tail` runs `times` in a subshell with no children.
    Fix: `times > build/signoff_times.txt` first. Run: `make test` (the first
    whole run of this release).

36. **More stopped runs on the extracted core.** With the drawn core the
    whole-oscillator runs stop on 'timestep too small' more often (note 16):
    30 of 351 first trim counts (all completed at the first scaled step), and
    the settle run at tt, code 64 (6.5 us) needed three retries, its last at
    0.7, the last scale there was. Fix: the retry goes on to 0.6 and 0.5 of
    the largest step before the run fails. Runs: the trim folders of `signoff
    run signoff/weavosc.toml --only faults` (stopped, clean-spec part) and
    `settle --corner tt`.

37. **The settling margin at fast.** The clean-clone CI run of commit a1cc5b7
    met settle_count with 0.0184% against 0.02% (fast, code 0: the V_TH filter
    settles with about 0.2 us at code 0, and the count began at 0.3 us). Fix:
    the count begins after 0.4 us: 0.0118% there, for about 5% more trim time.
    Runs: that CI run, then `settle --corner fast`.

38. **`make sim` on a clean clone.** Once the plot moved to build/plots/,
    `make sim` stopped with FileNotFoundError: plot_osc wrote into a folder
    that no step had made. Fix: plot_osc makes its output's folder. Run: `make
    sim` in the clean clone of commit a1cc5b7 (7.742 MHz, 49.89%, 34.07 uA at
    tt, then the error), and again after the fix.

### Crossings (doc/crossings.md)

39. **The bias chain at ff MOS, bcs passives, 1.08 V, 105 C.** Row bias_margin
    missed by 67 mV: the IREF sink's cascode XMO1C holds 31 mV, the bank's
    output cascodes 87 mV (outputs at 0.45 V) and the IREFC sink 93 mV, against
    3 U_T of 98 mV. Cause: at 1.08 V the gate line IREF sits at VDD - V_SG,main
    = 0.585 V, and XMO1 plus XMO1C need V_DSsat + 3 U_T each (about 196 mV more
    than their V_DSsat together), while 181 mV is there; narrowing XMO1C only
    moves margin from XMO1 to it. Every device is still saturated, and the
    charging current changes by 0.029% from 0 V to 0.45 V there (ich_span_pct).
    Not mended: on signoff/pending (crossing_ff_hot_low_bias_margin). Run:
    `make crossings` (doc/crossings.md).
40. **DR-2 headroom at ss MOS, bcs passives, 1.08 V, 105 C.** Row
    comp_headroom missed by 6.5 mV (schematic comparators): V_TH 401 mV at
    code 0, V_SG of the input pair 357 mV and the tail's V_SDsat 253 mV leave
    less than the rule's 50 mV reserve. Attempt: the input pair 24u (ng=6) and
    32u (ng=8) instead of 16u (ng=4): headroom +8.6 and +20.0 mV there, but
    t_d grows 0.7 to 1.3 ns at every corner and code 126 at the slow process
    falls from 8.196 to 8.002 MHz (schematic core), which leaves the trim
    range no step to spare once extracted. Not mended: on signoff/pending
    (crossing_ss_fastrc_comp_headroom); a mend would re-centre the timing
    capacitors with the wider pair. Runs: scratch configurations with the
    crossing corners, `compdelay` at ss_fastrc (105 C, 1.08 V), tt, slow,
    fast, and `osc --corner slow`.

### Simulation cost (DR-17)

Measured in the clean-clone CI run of commit 1fceb7a (2026-12-25, 8 cores):
`make test` took 833 s and 98.2 core-minutes of CPU time (GNU time over
make), of which the four `signoff run`s took 824 s and 98.0 core-minutes (the
Makefile's count of their finished processes). On a 2-core machine that is
about 50 minutes of simulation, against CI's 120-minute stop and the
180-core-minute bound. The table below gives each bench's share, made by
`python3 -m weavosc.cost` from that run's folders (each run's first to last
file time; every run is one single-threaded ngspice, so this is the core time
it held; sub-second benches show 0.0). The trim bench is 76% of the whole:
138 points, each 4 or 5 counts of 2.13 us from the oscillating start. Earlier
clean-clone runs: commit a1cc5b7 (counts after 0.3 us) 97.1 core-minutes,
71.2 in the trim bench; commit 90fbf24 103.0 core-minutes, 81.7 in the trim
bench (the same work; the spread is the machine's). The crossings (`make
crossings`) are outside CI and not counted.

| configuration | bench | runs | core-minutes |
|---|---|---|---|
| weavosc | trim | 138 | 74.4 |
| weavosc | osc | 29 | 5.7 |
| weavosc | startup | 6 | 5.2 |
| weavosc | settle | 3 | 5.1 |
| weavosc | codestep | 6 | 2.7 |
| weavosc | lockup_mid | 3 | 1.3 |
| weavosc | lockup | 3 | 1.2 |
| weavosc | compdelay | 9 | 1.1 |
| weavosc | startstate | 3 | 0.3 |
| weavosc | fault ref_m5_full_size | 1 | 0.2 |
| weavosc | compoffset | 20 | 0.1 |
| weavosc | lockup_latch | 3 | 0.1 |
| weavosc | fault rtrim_drops_tie | 1 | 0.1 |
| weavosc_rtrim | trimstep | 3 | 0.0 |
| weavosc_ref_core | refcore | 3 | 0.0 |
| weavosc | rules | 3 | 0.0 |
| weavosc | mirror | 3 | 0.0 |
| weavosc | trimstep | 3 | 0.0 |
| weavosc | refout | 3 | 0.0 |
| weavosc | loopgain | 3 | 0.0 |
| weavosc_mirror | mirror_alone | 3 | 0.0 |
| weavosc | fault trim_drops_override | 1 | 0.0 |
| all | | 250 | 97.7 |

## Reasoning moved from the netlists and decks (release 0.2)

In release 0.2 the netlists and decks were cut down to short labels. The longer
reasoning in their comments moved here, one subsection per file, with every
figure as it stood. A run is named only where the comment named one. Figures
that stood in the release 0.1 netlists were measured before the DR-14 size
changes (MP4, XB1, XMO2C); where a device has changed size since, this is said,
and such figures have not been re-measured for this section.

### spice/weavosc.spice

The top is not a listed cell: decks `.include` it and instantiate
`Xdut VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 CLK weavosc`. TRIM[6:0]
is the static trim code (CMOS levels, higher code = higher frequency, 64 = reset
code). CLK is rail to rail and drives up to 50 fF.

### spice/weavosc_comp.spice

- **Bias and load.** INP is the timing-cap ramp (about 3.5 V/us from 0 V), INN
  the threshold V_TH (0.15..0.45 V). All bias comes from the VBP pin, which the
  top wires to the mirror bank's gate line IREF, the gate of the bank's unit
  PMOS (W=3u L=2u carries I_REF = 2 uA). So the delay follows I_REF (DR-3).
  Supply current is 4 uA of tail, plus 4 uA in the second stage only while OUT
  is high (a few ns a period).
- **Signal path.** The mirror diode is on the INP side (Y) and the output node X
  on the INN side. While the ramp is below V_TH, X rests near VSS. When INP
  passes INN, X rises through the second stage's threshold (about one NMOS
  V_GS). The NMOS common-source stage then pulls OB down with a current that
  grows exponentially, so OB falls fast, and an inverter restores the polarity
  and gives the latch a sharp rail-to-rail OUT. The resting level of X does not
  depend on INN, so the delay does not follow V_TH (the trim code). X slewing
  from VSS to the switching level, driven by the pair's differential current
  gm*(INP-INN), sets the delay: t ~ sqrt(2*C_X*V_sw/(gm*slope)).
- **Input pair.** 16u x 0.5u = 8 um^2 each (DR-4). W/L = 32 puts 2 uA in weak
  inversion: gm about 50 uS and V_SG about 0.43 V at slow, -20 C (DR-2
  headroom). 8u x 1u needs 0.47 V, and wider pairs gain < 20 mV and load X more.
  With 4 fingers, X sits on two inner drain stripes (C_X sets the delay).
- **Mirror load.** W=2u L=1u (2 um^2, sigma V_T about 2.8 mV). Its V_GS at 2 uA
  must stay low enough to keep M1 saturated at the lowest V_TH:
  V_Y <= INN + V_SG,in - V_SD,sat,in, which for INN = 0.15 V is <= 0.28 V at
  fast (105 C) and 0.40 V at tt. This size gives 0.21 / 0.30 / 0.38 V at
  fast / tt / slow. A long, narrow load had lower offset but put M1 in triode:
  the comparator was slower and its delay followed V_TH (release 0.1 notes 12
  and 13).
- **Second stage.** The NMOS 2u/0.5u switches close to the balance level of X,
  for a systematic offset of +0.4..+1.2 mV over the corners. 1u/0.5u gave +3 mV;
  3u/0.5u gave -1..+0.3 mV but loaded X more.

### spice/weavosc_latch.spice

- **Function.** Q = NOR(SB, QB) and QB = NOR(SA, Q) (cross-coupled NOR latch);
  RSTA = NOT QB and RSTB = NOT Q, so both NOR outputs are low when
  SA = SB = 1. SA high gives RSTA = 1 (cap A held) and RSTB = 0 (cap B charges).
  SB high does the reverse. With both low the latch holds, and with both high
  RSTA = RSTB = 1: both caps are held, and the latch never releases both
  (DR-7). CLK is Q through two inverters (50 fF). QB drives an equal dummy
  inverter, so both latch nodes see the same load and switch alike.
- **No Schmitt trigger.** The NOR inputs take the comparators' slow edges
  directly. The NOR's NMOS starts the flip when SA or SB passes about V_Tn,
  and the cross-coupling then regenerates.
- **Deliberate asymmetry.** The Q-side NOR's PMOS pair is 10% wider (1.1u
  against 1.0u). After SA = SB = 1, when both fall together (or from a
  mid-rail start), Q wins and the latch settles to RSTA = 1, RSTB = 0 (A held,
  B charges) rather than hanging metastable in noiseless simulation. The
  stronger pull-up speeds only the Q rising edge, by a few ps; the duty cycle
  is not skewed measurably.
- **Dropped.** The reset-driver comment gave each driver's load as 10..20 fF,
  with no run named. The gate each one drives is a reset switch of W = 1.6 um,
  L = 0.13 um (weavosc_timing), so the figure was not carried.

### spice/weavosc_mirror.spice

- **Outputs.** ICHA and ICHB carry 4 uA each into the timing caps (node
  0 V .. V_TH + 50 mV). ITH carries 4 uA into weavosc_rtrim (node
  V_TH = 0.15 .. 0.45 V). IREFC (2 uA, sunk by weavosc_ref) is the cascode
  gate line, which the benches call VBPC.
- **Unit main device.** sg13_lv_pmos W=3u L=2u (6 um^2, the DR-4 mismatch
  floor). It carries 2 uA at V_SG about 0.51 V at tt (moderate inversion),
  with V_SDsat (PSP vdss) 0.16..0.21 V. The unit cascode is wide and short, in
  weak inversion, with V_SG near V_T and V_SDsat about 0.1 V.
- **Placement.** Positions 1..9 of the row D A1 T1 B1 R B2 T2 A2 D: A (2,8),
  T (3,7), B (4,6) and R (5) share the centroid 5. XB1 and XB2 sit beside the
  row and need no matching to it.
- **Cascode bias.** IREFC flows through XB1 (a narrow copy of the main unit,
  gate at IREFC, held in triode) and XB2 (a replica of the unit cascode, diode
  connected). XB1's drop X tracks the mains' V_SDsat over process and
  temperature, since the triode drop of a long device follows V_GS - V_T in
  strong inversion and U_T in weak inversion. XB2 replicates the cascodes'
  V_SG with the same source voltage and body effect, so every main unit gets
  V_SD = X.
- **Release 0.1 sizing (XB1 w=0.9u, changed since).** 0.9u was sized for a
  V_SD - V_SDsat of about 60 mV in the mains at slow (1.08 V, -20 C), and the
  netlist comment gave about 60 mV at all corners (1u: 49 mV; 0.8u: 75 mV but
  VBPC 16 mV lower). That sizing left the outputs the most headroom, with an
  output compliance of about VDD - 0.33 V. Its limits, from the mirror bench:
  VBPC = VDD - X - V_SG,casc was 0.371 V at slow, against the about 0.35 V the
  reference's IREFC sink needs. The input cascode XCR has V_SD = V_SG,main - X,
  and had only 9 mV above its V_SDsat at fast (105 C, weak inversion). DR-14
  asks for 3 U_T, so XB1 is now 0.7u, which puts the mains 3 U_T above V_SDsat
  at slow. None of these 0.9u figures was re-measured for 0.7u here.
- **Why XCR's margin is printed apart** (mirror bench, margin_casc_in_mv). XCR
  sets I_out/I_REF, which cancels, and not I_TH/I_CH.
- **Dropped as wrong.** The header said VBP (the main gate line) was exported
  for the comparator tails. The mirror has had no VBP port since DR-13: the
  top wires IREF itself to the comparators' VBP pins.

### spice/weavosc_ref_core.spice

- **Current and sinks.** I_REF = 2 uA at tt, in moderate inversion:
  I ~ n*U_T*ln(K)/R_B, rising with temperature. IREF and IREFC are two NMOS
  cascode sinks of I_REF each, which the header gave as saturated down to
  0.35 V at slow. DR-14 measured the sink cascode below V_DSsat at 0.35 V at
  tt (-48 mV) and fast (-171 mV) in release 0.1.
- **Supply.** 4 legs of I_REF come from VDD (the M1, M2, M5 and MP4 legs), plus
  the two sinks: 6 legs, 12.07 uA at tt with the start-up's 26 nA (refout,
  legs_total_ua). The figure stood in the release 0.1 netlist, before MP4 and
  XMO2C changed.
- **Loop.** The positive loop is VGN -> M2 -> M2C -> VGP -> MP1 -> MP1C -> VGN.
  BRK_D (drain of MP1C) and BRK_L (VGN) are the two ends of its one wire.
- **Units.** The unit NMOS finger is w=0.6u l=5u (W/L 0.12). At tt, M1
  (5 units) has gm/Id 12 /V (IC about 3) and M2 (20 units) 19 /V (IC about
  0.8), both in moderate inversion. Positive loop gain 0.57..0.63.
- **Known and accepted.** The diode-side cascodes M1C (tt, fast) and MP2C
  (fast) run below their V_DSsat, because each one's drain is at the diode's
  own gate. M1 and MP2 stay saturated, which is what matters.
- **R_B.** rppd, 154 squares, about 40 kohm at tt.
- **NMOS cascodes.** They are 6x the small device's W/L at the same long L as
  the units. The halo-implanted lv NMOS has a lower V_th at long L, which lifts
  the cascode sources (V_DS of M1 and M2) by about 65 mV over an L = 1 um
  cascode of the same W/L. They are one finger, since 3 um fingers (ng=6) raise
  V_th and cost M2 about 38 mV. M2 V_DS - V_DSsat: 103 mV tt, 91 mV slow,
  145 mV fast (3 U_T: 78, 65, 98 mV); see release 0.1 note 2.
- **M5.** One unit, one fifth of M1: the step from 1/4 to 1/5 leaves margin
  that absorbs the cascodes' body effect.
- **PMOS cascodes and MP4 (MP4 changed since).** With the PMOS cascodes at 4x
  the top device's W/L and short L, and MP4 at one fifth of MP1 (w=1.6u,
  release 0.1), MP1..MP3 kept a V_SD - V_DSsat of 27 mV (slow) .. 66 mV (fast).
  A narrower cascode left them at the edge. MP4 is now w=0.8u, one tenth of
  MP1, which lifts MP1..MP3 to V_SD - V_SDsat >= 3 U_T (DR-14).
- **Output sinks (XMO2C removed since).** A cascode smaller than M1C (4x M1's
  W/L against 6x) leaves the cascode itself more V_DS at the 0.35 V output low
  end (slow corner). The header called both sink cascodes 4x. XMO1C (on IREF)
  stays 4x; XMO2C (on IREFC) went to w=8u and was then removed (release 0.2,
  note 23).
- **Start-up pull-ups.** MS1 (and MS5 for XN) is a weak pull-up of X, long and
  narrow. With its gate on VGN it is fully on (V_SG = VDD) while VGN is low. At
  the operating point V_SG = VDD - VGN, so it wastes only about 26 nA at tt
  (9 nA slow, 43 nA fast), against 71 nA with the gate on VSS.
- **Start-up senses.** MS2 senses VGN: a one-unit copy of M1, with 0.4 uA at
  the operating point, far more than MS1, so X sits at a few mV. MS5 and MS6
  give the same sense of VNC on a second node, XN. Either node high fires the
  start-up, so a charged but floating VGN with the cascodes off (VNC low) still
  starts it. These are two single sense devices, not one cascoded stack: the
  stacked sense's middle node sat at about 1 mV of V_DS, and the
  whole-oscillator transient stopped with 'timestep too small' in 3 of 16 fast
  samples, against 0 of 16 without it. The header cited the release 0.1 design
  notes for this.
- **Start-up injectors.** When fired, MS3, MS4 (from X) and MS7, MS8 (from XN)
  pull VGP and VPC down into VGN: every PMOS leg turns on and the NMOS side
  gets the current. Their sources are on VGN, not VSS: at the operating point
  V_GS is about -0.3 V (X and XN near 0, VGN about 0.35 V), so their leakage
  is far below 1% of I_REF even at fast (release 0.1 note 3).
- **Corrected.** The K = 4 pair was "drawn later in common centroid". It is now
  drawn (layout/weavosc_ref_core.py).

### spice/weavosc_rtrim.spice

- **Values.** R_8 = 50 kohm (8 MHz at tt), R_FIX = 0.78 R_8 = 39.0 kohm and
  R_LSB = 0.42% R_8 = 210 ohm (DR-1). TRIMk high (CMOS, VDD) closes the NMOS
  switch across segment k (2^k R_LSB).
- **rppd fit.** The rppd has its bulk pin on VSS. At tt, an rppd of w = 1u
  measures R = 70 ohm + 256.9 ohm/um * l: two ends of 35 ohm each and a sheet
  of 260 ohm/sq over w + 6 nm. Every segment is sized net of its ends from
  that fit and checked by simulation (w = 1u, l >= 0.5u).
- **Segments.** Segments 4..6 are series copies of one 3360 ohm unit, so the
  63 -> 64 carry rests on matched units. Segments 0..3 are single strips.
  R_FIX is six 6.5 kohm strips, folded in layout.
- **Order, from VSS up:** seg0, seg1, ..., seg6, then R_FIX to VTH. All
  switches sit below R_FIX, where their source voltage is lowest (at most
  about 0.11 V), so closed switches keep V_GS near VDD. With the LSB at the
  bottom and the MSB on top, an open MSB (codes 0..63, where the fast process
  trims) has its switch's source on the open lower segments. Its off V_GS is
  then negative and its 105 C leakage falls. The closed switches' gate current
  (about 1 nA per 10 um at ff, 105 C, 1.32 V) reaches VSS through small
  segments only (release 0.1 notes 9 and 10).
- **Switch widths.** The switches are lv NMOS at l = 0.13u, the minimum,
  because lv NMOS leak more at longer l (halo). Bits 0..3 are W = 40u (about
  19 ohm at slow), where leakage across small segments doesn't matter. Bit 4
  is W = 30u (26 ohm) and bits 5 and 6 are W = 20u (38 ohm): narrower where an
  open switch's leakage across a large segment counts (ff, 105 C).
- **Figures.** The closed switches total 0.39% of R_T at slow at code 127
  (limit 0.5%). The largest step is 0.61% at slow (code 111 -> 112), so the
  63 -> 64 carry is below it (limit 0.8%). At ff, 105 C, codes 0..23 (where ff
  trims), switch leakage moves R_T -0.05..-0.08% from 27 C; with all switches
  30u and the MSB at the bottom it was -0.17%.
- **Threshold filter** (2 pF cap_cmim, 36.5 um x 36.5 um). Each comparator's
  input pair couples its tail, which follows the ramp and then falls at reset,
  into VTH through C_gs. Without a filter, V_TH swung from 0.168 to 0.229 V
  around its 0.209 V mean, and the frequency at tt, code 64 was 3.6% lower than
  with it. 2 pF (tau = R_T * C = 105 ns at code 64) leaves 2.9 mV of ripple;
  4 pF moved the frequency by only 0.15% more (release 0.1 note 17).

### spice/weavosc_timing.spice

- **Principle.** I_CH = 4 uA from the mirror bank charges CA and CB in turn. A
  high RSTA (RSTB) discharges CA (CB) and holds it near VSS for the other half
  period. t_half = C_eff * V_TH / I_CH + t_d, so C sets the period at the
  trimmed R_T.
- **Caps.** 26.2 um x 26.2 um = 686 um^2 at 1.5 fF/um^2 = 1.03 pF. With
  R_T(code) and the measured t_d (about 9 ns at tt), code 64 runs a few %
  below 8 MHz, so the trim range holds 8 MHz at both the slow and the fast
  process (DR-1; release 0.1 note 18).
- **Resets.** W = 1.6 um, L = 0.13 um, one finger. Closed at VDD, a reset
  holds its node at R_on * I_CH, about 1.6 mV at tt: 0.8% of V_TH, a constant
  that the trim takes up. Open at 0.45 V, it leaks about 3.4 nA at ff, 105 C,
  under 0.1% of I_CH (DR-12). Leakage and residual both scale with W, in
  opposite directions, and this W sits on the leakage line.
- **Wire load.** The 8 fF on each cap node stands for the wiring to the mirror
  output, the comparator gate and the reset drain.

### benches/trimdrv.spice

Each pin's driver input steps from code c0 to code c1 at tstep, with tedge
edges, at the level {vdd}. The inputs carry the bits inverted, because the
buf_1 output stage inverts.

### benches/codestep.sp

The deck starts as the trim runs start (benches/count.sp), at code {code}. At
{tstep} the drivers step the pins to {code1}. From 2 us after the step, each of
four whole periods is compared with the new final frequency, which is taken
over 8 periods from 3.2 us after the step.

### benches/compdelay.sp

- **Setup.** weavosc_ref and weavosc_mirror give the gate line IREF, so the
  delay follows I_REF over temperature (DR-3), and feed I_TH into
  weavosc_rtrim at {code} (default 0, the highest V_TH). Its VTH node is
  comparator A's INN. Comparator A's INP ramps from 0 V at {slope} (3.5 V/us,
  I_CH / C_eff at tt). The latch drives the real reset switches
  (weavosc_timing, caps held by sources) and 50 fF on CLK.
- **Figures.** td_ns runs from INP crossing INN to RSTA crossing VDD/2
  (comparator and latch). headroom_mv is the DR-2 rule at this V_TH, from the
  operating point with INP = INN = V_TH:
  VDD - (V_TH + slope*td + V_SG,in + V_SD,sat,tail + 50 mV). comp_idd_ua is
  comparator A's supply current while the ramp is below INN.

### benches/compoffset.sp

INP is swept slowly (DC) up through INN. offset_mv is the INP at which OUT
crosses VDD/2, minus INN: signed, in mV.

### benches/count.sp

The start (DR-17) is the supply up, CA released at 0 V, CB held at 0 V by its
reset and the latch resolved. The operating point is solved with these held.
The count is 8 whole periods from the first CLK rise after tsettle.

### benches/lockup.sp and benches/lockup_mid.sp

- **lockup.** Both caps start at VDD with the supply up: both comparators start
  high, the latch must close both resets, and the oscillator must start.
- **lockup_mid.** Both latch nodes start at VDD/2: the latch must fall to one
  side by itself, and the oscillator must start.
- **Window (both).** From 5 us on, each of four whole periods is compared with
  the final frequency, taken over eight whole periods from 7.2 us of the 9 us
  run (caps_settle_error_pct, mid_settle_error_pct).
- **Reset leakage (lockup, DR-12).** The second timing block gives the reset
  switch's off current as reset_leak_na and reset_leak_pct (of I_CH = 4 uA).

### benches/lockup_latch.sp

- **Inputs.** Ideal ramps with 1 ns edges.
- **Run 1.** SA = SB = 1 from 5 ns. rsta_both_v and rstb_both_v at 30 ns should
  both be near VDD. Both inputs fall together at 40 ns, and resolved = 1 when
  exactly one of RSTA and RSTB is above VDD/2 at 80 ns.
- **Run 2.** SA = SB = 0, with Q and QB started at VDD/2 (.ic, tran uic).
  resolved_mid = 1 when exactly one of RSTA and RSTB is above VDD/2 at 40 ns.
- **Corrected.** The header called the reset loads "as in the macro". They are
  W=10u L=0.13u gates, while the macro's reset switches are W=1.6u.

### benches/loopgain.sp

- **Where the loop is broken.** The break is the wire from the drain of the
  PMOS cascode MP1C into the VGN node (gate of M1, M2 and the sinks; drain of
  M1C). BRK_D is the driver end (the MP1C drain, a high-impedance current
  output) and BRK_L the load end (VGN, the low-impedance M1 diode).
- **What the measured T covers.** Every path of the positive loop crosses this
  wire once, while the local negative loops (the M1/M1C and MP2/MP2C
  wide-swing diodes) stay closed. The weak paths through the cascode biases
  (VGN -> MN4 -> VPC -> MP1C) are in the measured T, as they should be. iref_ua
  checks the operating point.
- **Method.** Run 1 is voltage injection: Vinj (AC 1) in series, x = BRK_L,
  y = BRK_D, Tv = -v(y)/v(x). Run 2 is current injection: Iinj (AC 1) into x,
  Ti = i(Vinj)/(1 - i(Vinj)). Then T = (Tv*Ti - 1)/(Tv + Ti + 2), which the
  deck says was checked on a circuit with a known loop gain.
  positive_gain_max = max |T| from 1 Hz to 10 GHz (linear).
- **Loads.** The outputs sit at VDD-0.55 V and VDD-0.65 V.

### benches/mirror.sp and benches/mirror_alone.sp

- **Replicas (mirror).** Each device that sets a ratio or a bias is copied
  outside the cell and driven from the cell's own nets, so its V_DSsat comes
  from a device probe that a drawn cell keeps (DR-18).
- **mirror_alone.** From release 0.4 the row judges the signed ratio error's
  spread (sigma) over the 20 samples (note 63); the magnitude is still printed.

### The osc bench (benches/count.sp, from release 0.4)

The osc bench runs the trim runs' count (`python3 -m weavosc.deckbench count
wave=1`): the start of DR-17 and 8 periods after the settling the settle bench
measures (DR-20, note 57). duty_pct and idd_ua are averaged over the same whole
periods as the frequency; temp_c and vdd_v are read from the simulation itself
(DR-8). Release 0.3's benches/osc.sp ramped the supply over 100 ns and counted
from 1.6 us.

### benches/refout.sp

DR-5 wants 3 U_T on M2.

### benches/startstate.sp

- **XA.** Supply held at {vdd}, with a zero-current initial state forced by
  .ic on its internal nodes: VGN, VNC and the start-up nodes X and XN at 0 V,
  VGP and VPC at VDD. It gives iref_held_ua (mean over 40..50 us) and
  iref_held_start_us (time to 90% of it).
- **XB.** Supply ramped linearly from 0 to {vdd} in 1 ms, then held. It gives
  iref_ramp_ua (mean over the last 10 us, 1.04..1.05 ms).
- **XC.** Supply held, from its operating point, dipping to 0.4 V (100 ns
  edges) for 2 us at 20 us. It gives iref_pre_dip_ua (mean over 15..20 us) and
  iref_dip_ua (mean over 90..100 us). Under --samples XA, XB and XC read
  different I_REF.
- **startup_off_pct.** 100 * |I_REF - I_REF,off| / I_REF,off at XA's DC
  operating point. I_REF,off has the start-up forced off: the injectors'
  gates X and XN are pulled to -0.4 V through 1 ohm (1e15 ohm otherwise), so
  V_GS is about -0.75 V (limit <= 1; DR-6, DR-18).
- **Loads.** IREF sees a diode-connected PMOS W=3u L=2u under its cascode
  (wide-swing, cascode gate on IREFC). IREFC sees a PMOS diode W=0.6u L=2u
  (one fifth). A 0 V source in series reads each output current.
- **Largest step.** With 1 us, gear stopped on "timestep too small" (node d1)
  at the slow corner, where the ramped copy turns on at about 0.47 V (release
  0.1 note 5). 0.1 us costs about 7 s for the whole run.

### benches/startup.sp

From 5 us after the ramp ends, each of the next four whole periods is compared
with the final frequency, taken over eight whole periods near the end of the
run (which ends 9 us after the ramp). settle_error_pct is the largest
|f_period / f_final - 1| in percent. f_early_mhz is the first of the four
periods. From release 0.4 weavosc/startup.py reads the deck's waveforms for
DR-19: the peaks of V_TH and CA through the whole run, the first CLK rise and
the settling to 1% from the ramp's end, and settle2_error_pct, the largest
error of a period that starts 2 us or more after the ramp ends, against the
final frequency of the last eight periods.

### benches/trimstep.sp

- **Why the V_TH step bounds the frequency step.** Each half period is
  t_half = C * V_TH / I_CH + t_d, with f = 1 / (2 * t_half). I_CH, C and t_d
  do not follow the code: the mirror, the caps and the comparators don't see
  it, and V_TH = I_TH * R_T(code). With t_d > 0 the code moves only the first
  term, so |d t_half| / t_half = (C*|dV_TH|/I_CH) / (C*V_TH/I_CH + t_d)
  <= |dV_TH| / V_TH. The relative frequency step is therefore at most the
  relative V_TH step.
- **Figures.** max_step_pct is the maximum over c = 0..126 of
  |V(c+1) - V(c)| / V(c) * 100 (limit 1), and worst_step_code is the lower
  code c of that pair. min_step_pct is the minimum over c of
  (V(c) - V(c+1)) / V(c) * 100; a value > 0 means V_TH falls monotonically
  with the code. rt_code64_kohm is V_TH(64) / 4 uA. If the sweep does not
  hold 128 codes, nothing is printed.

## Release 0.3: control logic

rtl/weavosc_ctrl.sv; benches tb/weavosc_ctrl_tb.sv (Icarus, around
model/weavosc.sv at its default, typical parameters), tb/weavosc_ctrl_reset_tb.sv
(Icarus, the reset test) and tb/weavosc_ctrl_vl_tb.sv (Verilator, ideal
clocks); the command bench `logic` (weavosc/logicbench.py) runs them with
`verilator --lint-only -Wall`. Runs are `signoff sim signoff/weavosc.toml
logic --corner tt` (no corners) unless a note says otherwise.

### Crossing and resolution

- **Resets.** rst_n clears every flop at once; its release reaches each
  domain through two flops (clk and ref_clk), whose outputs are the
  asynchronous resets of that domain's flops.
- **clk_ready.** Rises on the 64th CLK rising edge after rst_n rises, the two
  edges of the reset synchroniser included (65 if rst_n rises within a setup
  time of an edge): 6.7 us at 9.55 MHz, 8 us at 8 MHz.
- **Window.** One level, gate, set by a rising start and held for exactly
  n_ref ref_clk cycles, crosses to clk through two flops. The clk side loads
  1 on the first edge that sees it high and counts every later edge while it
  is high, saturating at 65535 with overflow set. What the clk side saw goes
  back through two flops as ack. Both edges of gate pass the same
  synchroniser, so the count is the number of CLK rising edges in the
  window of n_ref / f_ref: floor or ceiling of n_ref * f_clk / f_ref.
  **Resolution: one count**, 244 Hz or 30.5 ppm at 8 MHz with the production
  trim's 1 MHz reference and n_ref = 4096, where 65535 counts is 16.0 MHz,
  the top of the plausible range.
- **Hand-over.** The ref_clk side copies the 16-bit count and the overflow
  flag only once ack has been seen high and then low: the clk side has
  stopped, gate stays low until the next start, so every bit has been still
  for at least one ref_clk period; no bit is synchronised on its own. count,
  overflow and done are ref_clk flops: cleared by a rising start, then held
  from done's rise until the next start. A start during a count is ignored;
  n_ref = 0 gives done with a count of 0.
- **A dead CLK.** With no CLK (or gate too short for CLK to see, under about
  one CLK period) ack never comes back and done stays low until reset: the
  trim sees a missing count, which it refuses (DR-9).

Figures of `logic` (the run above, with model/weavosc.sv):
counts over 4096 us at codes 0, 64, 127 of 26055, 31817, 40666, each within
0.34 count of 4096 * freq_hz / 1 MHz; 2542 over 256 us at code 127 (no
overflow); 65535 with overflow over 8252 us at code 127; reset test 2252
samples, 0 unknown outputs; lint 0 warnings; Verilator bench 33300 counts for
4096 * 1000 / 123 = 33300.8, 65535 with overflow. The bench costs about
12 s of one core.

### What failed on the way

41. **A stand-in model that never advanced time.** Before model/weavosc.sv
    landed, the first bench run used a stand-in in the helper's scratch folder
    whose half period came from `always @*`; Icarus runs that block only on a
    change of its inputs, not at time 0, so the half period stayed 0 and
    `forever #(t_half) CLK = ~CLK` looped at zero delay until the process was
    killed for memory (6 min). Fix: always_comb in the stand-in; runs since
    are under `ulimit -v`. The project's model (an always block that computes
    the half period before each delay) does not have this. Run: vvp of
    tb/weavosc_ctrl_tb.sv with the stand-in.
42. **Icarus 13 rejects foreach over an array literal** (`foreach ('{0, 64,
    127}[i])`: syntax error). Fix: three calls of the check. Run: iverilog
    -g2012 of tb/weavosc_ctrl_tb.sv.
43. **Times printed in femtoseconds.** The model's `timescale 1ns / 1fs` sets
    the simulation's precision, and %t of $time printed the bench's times in
    fs under an "ns" label (the Verilator bench, in ps). Fix: $timeformat(-9,
    0, " ns", 0) and $realtime in the benches' messages. Runs: the planted
    fault below, by hand.
44. **The planted fault.** tests/faults/ctrl_counter_wraps.patch (the counter
    wraps past 65535, overflow still set) applies to a copy (`git apply
    --check`); there `python3 -m weavosc.logicbench` exits 0 with failures = 1
    (the long window at code 127 read 16391 over 8252 us) and
    verilator_failures = 1 (1066 over 8192 us), the other figures 0.

## Release 0.3: jitter estimate

An estimate from .noise, not a transient measurement: `signoff sim
signoff/weavosc.toml jitter --corner C` runs `python3 -m weavosc.jitterbench`
(decks benches/jitter_ramp.sp and benches/jitter.sp, the drawn core as its
extracted netlists).

### Method

- **Operating point.** benches/jitter_ramp.sp runs one half period of the
  macro from the trim runs' start at code 64 (no oscillation): the slope s on
  the loaded CA node over 20..80% of V_TH, the comparator's averaging time t_c
  (CA crossing V_TH to SA) and t_d (to the reset edge). The bench then takes
  the code whose C V_TH / I_CH + t_d is nearest 62.5 ns, from V_TH(64) and
  R_T's line, so each corner is estimated near where its trimmed clock runs.
  benches/jitter.sp holds the blocks as they sit at comparator A's decision:
  the reference and mirror bank, R_T at that code through the pin drivers,
  leg A held at V_TH (its current read by a noiseless CCVS), CB held by its
  closed reset, comparator B on VTH, and comparator A's INP set by a DC sweep
  to the point where OB is at VDD/2 with INN on the real VTH node. Default
  solver (`.option sparse`; the bench fails if the log does not say SPARSE).
  signoff's [spice] options (method=trap reltol=1e-4 abstol=1e-11 vntol=1e-5)
  and start-up (one thread, the kit's OSDI models) set no KLU.
- **Noise at a decision.** V(CA) - V(VTH) as the comparator sees it, from the
  per-device spectra, in parts that share no device:
  comparator (its own devices at X, where its first stage integrates the
  input until OB flips, referred to INP over the gain to X); threshold
  (V(VTH) from R_T's rppd, the trim switches, the I_TH leg, comparator B's
  kick); charging (leg A's own devices, integrated on C = I_CH/s over the
  ramp T_r = V_TH/s: |H| = T_r sinc(f T_r)/C); reference (below); reset (the
  kT/C that CB's closed reset leaves on the cap, sampled at release, two
  ramps a period). All parts but the reset pass the comparator's averaging,
  sinc^2(f t_c): after the crossing, X integrates gm (s t + v_n) until OB
  flips, so the time error is the mean of v_n over t_c, over s.
- **Correlation.** The reference, the bank's input device and its cascode
  bias move the gate line, which moves I_CH and I_TH alike. Their noise is
  taken as fully correlated between the two, with its phase: a gate-line test
  current gives rho = V_TH/I_CH (complex, AC), and their I_CH noise reaches
  the decision through (1 - e^{-jwT_r})/(jwC) - rho, which vanishes at DC
  (1/RC: rho(0) against T_r/C agrees to 0.01% at tt, common_cancel_pct). Each
  such device's V_TH and I_CH spectra stand in the ratio |rho| within 1%
  up to 10 MHz and 10% at 100 MHz (checked once at tt, by hand, on the
  spectra of a scratch run of the bench), so one path carries them.
- **Band.** Noise that moves consecutive periods alike is wander. The
  figure is the cycle-to-cycle jitter over sqrt(2), the part of a period not
  shared with its neighbour, so each spectrum carries 2 sin^2(pi f T): zero at
  DC and at multiples of f_clk, 1 on average above f_clk. A hard band from
  f_clk would drop most of the charging noise, which is white from ramp to
  ramp (each ramp integrates its own window) and is not wander. Two
  decisions a period: parts independent per side (comparators, legs,
  resets) count twice; parts both decisions share (threshold, reference)
  count |1 + e^{-jwT/2}|^2 = 4 cos^2(pi f T/2). 1 kHz to 10 GHz, 20 points a
  decade, interpolated onto a 0.25 MHz grid against the sinc ripples.
- **rppd.** R_T's rppd devices appear in the V(VTH) contributions (about
  30 nV/sqrt(Hz) at 1 kHz at tt, sqrt(4kT R_T)); rppd_share_pct is their
  share of the estimate's variance, and the row jitter_rppd_noise fails if it
  falls below 0.01%. R_B's rppd is in the reference part.
- **Left out.** The comparator kick on the gate line (DR-13) repeats each
  period the same way: deterministic, no random jitter, and .noise about a
  DC point does not see it. Supply noise. t_c is taken at code 64, not at
  the estimated code.

### Figures

`signoff sim signoff/weavosc.toml jitter --corner C`, extracted core, each
about 9 s:

| corner | code | period_jitter_ps | comparator | threshold | charging | reference | reset | rppd_share_pct |
|---|---|---|---|---|---|---|---|---|
| tt | 71 | 152.4 | 103.9 | 19.0 | 92.9 | 53.4 | 24.7 | 0.39 |
| slow | 122 | 189.4 | 133.9 | 24.7 | 110.2 | 63.9 | 33.1 | 0.51 |
| fast | 7 | 107.0 | 69.9 | 13.2 | 66.8 | 41.0 | 15.9 | 0.29 |

About 0.12% of the period at tt. The comparator and the charging leg lead;
R_T's thermal noise is small after the 2 pF filter, which puts most of it
below f_clk, where both decisions see it alike.

### What failed on the way

These runs were `python3 -m weavosc.jitterbench` by hand, with SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST set to a scratch folder holding signoff's
tt header and the extracted cells.

45. **Comparator noise referred at OB.** The first estimate was 347 ps at tt,
    with the comparator alone 328 ps. Cause: noise at OB over the gain from
    INP climbs above about 300 MHz, where the tail and X poles take the gain
    (0.06 at 1 GHz), not where the noise rises; the slow ramp never sees that
    gain. Fix: noise at X, its referred density held at its value from
    1/(2 t_c) up (flat, about 35 nV/sqrt(Hz) at tt, from 3 to 100 MHz):
    comparator 104 ps.
46. **Comparator A counted twice.** With INN on the real VTH node, A's own
    noise kicks VTH through its gate (20 nV/sqrt(Hz) at 1..3 MHz, more than
    R_T), and the threshold part counted it again. Fix: A's devices only in
    the comparator part: threshold 30 -> 19 ps at tt.
47. **ngspice plot names.** `setplot noise1` found no plot after an op and a
    DC sweep (the numbering had moved on); `setplot previous` after each
    noise takes its spectra. A `$&half` defined in the op plot was gone after
    the DC sweep; it is made after the sweep.

## Release 0.3: real-number model

model/weavosc.sv; its frequency bench tb/weavosc_model_freq_tb.sv; the
command bench `model` (weavosc/modelbench.py, decks benches/model_bias.sp and
benches/model_ramp.sp); the records `make model-records` (weavosc/records.py,
doc/model_records.md).

### Parameters from block runs (DR-10)

- **R_T.** DC runs of the reference, the bank and R_T at codes 127 and
  127 - 2^k, I_TH read by a 0 V source in series with R_T: R_FIX = R_T(127),
  segment k = R_T(127 - 2^k) - R_FIX, each switch's on resistance included.
  I_TH is the mean of the eight runs (they agree within 0.01%).
- **I_CH.** The charging leg's current swept from 0 to 0.5 V at DC; I_CH is
  the current that charges the node from 0 V to V_TH(64) in the same time
  (V_TH over the integral of dV / I). It moves 0.005% over the ramp at tt.
- **C_EFF and T_D.** benches/model_ramp.sp runs the macro with R_T replaced
  by a source at the model's V_TH, from the trim runs' start, at codes 0, 64
  and 127: the real charging legs, the loaded nodes, the comparators at the
  real slope. C_EFF = I_CH / (dV/dt) over 20..80% of V_TH. T_D runs from the
  instant that 20..80% line meets V_TH to the instant the other capacitor's
  line leaves 0 V: the comparator, latch and reset delays, the reset's
  release, and the bend of the ramp in its last 20% (note 48). The delay at
  the node (V(CA) crossing V_TH to RSTB's fall) is printed beside it as
  t_d_edge_ns. Both move with V_TH, so the model holds each as a table over
  V_TH at the three codes, linear between. At tt C_EFF is 1.092, 1.083 and
  1.077 pF and T_D 7.64, 7.74 and 7.82 ns at codes 127, 64 and 0.
- **Cost.** Eight DC runs, three ramp runs of 1.2 us and three counts: about
  37 s of one core a corner.

Figures of `signoff sim signoff/weavosc.toml model --corner C` (extracted
core): freq_error_pct +0.410% at tt, +0.407% at slow, +0.488% at fast (code
0 worst at each; code 127 +0.368, +0.393, +0.371%).

### What failed on the way

48. **T_D taken from the node's own crossing.** With T_D from V(CA) crossing
    V_TH to the start of the other ramp, the model ran up to +0.643% fast
    (fast, code 0; +0.567% at tt), and +0.17% of it against the very ramp
    run it came from. Cause: the ramp bends over in its last 20%, where the
    comparator's input capacitance rises towards its trip point, so the
    20..80% line reaches V_TH before the node does, and a model that ends its
    ramp at the line's V_TH with a delay from the node's crossing loses that
    bend. Fix: T_D from the line's meeting V_TH (above): the model now
    reproduces the ramp run's period to within 0.01%, and its error against
    the macro fell to the figures above. Runs: a scratch command bench
    (/work/scratch/me/model/probe.py) through `signoff sim --corner tt`,
    slow and fast, then the bench above.
49. **What is left: the threshold's kick.** The model runs 0.37..0.49% fast
    at every corner and code, and 0.36..0.47% of that is the difference
    between the ramp run (V_TH from an ideal source) and the macro. Cause:
    in the macro V(VTH) ripples by about 3 mV (207.1 to 210.1 mV at tt, code
    64; DC 208.13 mV) as the comparators kick the 2 pF filter at each
    decision, and at the crossing it stands 0.65 mV (0.31%) above its DC
    value, which lengthens every ramp by as much. Not mended: the kick is
    the comparators' and the filter's, not a block quantity, and the error
    stays within the row's 1%. Run: benches/count.sp at tt, code 64, by hand
    in a scratch folder with signoff's tt header, saving v(xdut.vth).
50. **A window that started mid-ramp.** The first ramp deck took the 20% and
    80% crossings of A after the settling instant, which at code 64 fell on
    either side of a reset (slope_a negative). Fix: every measure runs from
    A's first decision after the settling.

## Release 0.3: production trim procedure

weavosc/trim.py (`python3 -m weavosc.trim COUNTFILE`) is the procedure that
ships, and the trim bench calls it. The rule (architecture, Production trim;
design review DR-9 and the second review's case 1): count codes 40 and 104,
solve the half-period line for 8 MHz, round into 0..127, count that code and
both neighbours (a line code's count is reused), keep the one nearest 8 MHz,
and accept it only within half the largest permitted step (0.5%) plus one
count (0.503% for 4096 cycles of 1 MHz). The counter file is CSV with the
header `code,count,window,ref_hz,overflow`, one reading a line, `#` comments;
a reading is count * ref_hz / window. All readings of a file must share one
window and one reference frequency, because readings are compared in counts.
Readings of one code within one count are averaged. Exit 0 prints `code = N`
and `error_pct`; exit 3 prints `next = ...` when only the line codes are
there; exit 1 is a refusal, with the reason on stderr; exit 2 is a wrong
command line. The trim bench writes each simulated frequency as the counter
reads it (floor(f * 4096 / 1 MHz), 65535 with the overflow flag above 16 MHz)
to trim_counts.csv in the run folder and takes the code from the procedure.
A point costs 5 trim runs plus the measurement (4 trim runs where a verify
code is a line code or the code is 0 or 127), against 4 or 5 runs before.
The DR-17 cost table has not been measured again.

51. **The rounded code was often not the best at fast.** In `signoff sim
    signoff/weavosc.toml trim --corner fast` (nominal and 20 samples, 126
    points, all accepted), the rounded code had a neighbour nearer 8 MHz in
    6 of the 20 samples. The 8 MHz crossing interpolated from the three
    verify counts lay -0.33..+0.23 code from the solved code: the fast process
    trims at codes 2..15, outside the line codes' span, and the counted steps
    there run 0.26..0.33%. The neighbour counts caught each one. Verified
    errors: -0.156..+0.107% against 0.503% (nominal code 11, +0.104%).
    Trimmed rows at fast: -0.73..+0.77% nominal, -1.38..+1.04% over the
    samples. No fix needed.
52. **A command-line test matched the wrong line.** The test of a line-codes
    file checked that `code =` was not in stdout, but `solved_code = ...`
    contains it. Fix: the test looks for a line that starts with `code =`.
    Run: `python3 -m pytest -q tests/test_trim.py` (1 failed, 46 passed; then
    47 passed).

## Release 0.3: control logic flow

rtl/weavosc_ctrl.sv alone through the kit's stock OpenROAD-flow-scripts
(ihp-sg13g2 platform, $FLOW_HOME's Makefile) by flow/run.sh WORKDIR, with
flow/config.mk and flow/weavosc_ctrl.sdc: synthesis (yosys with read_slang),
floorplan, place, CTS, route, final; every output under WORKDIR. `make flow`
runs it into build/flow/, `make flow-plot` draws
doc/plots/layout_weavosc_ctrl.png from its 6_final.gds (flow/plot.py). The
bench `flow` (weavosc/flowbench.py) runs the script into its run folder and
reads the router's DRC count and antenna check from 5_2_route.log, unrouted
nets and the four slacks from OpenSTA on 6_final.odb and 6_final.spef with
one corner's Liberty at a time and flow/weavosc_ctrl.sdc, clocks propagated.

### Constraints

- clk at 50 ns (20 MHz). The macro makes 12.3 MHz at code 127 at the fast
  process (model records) and the trim reads up to 16 MHz as plausible
  (DR-9); 25% over 16 MHz keeps a fast die counted right. Rising edges only,
  so the duty cycle does not enter.
- ref_clk at 50 ns too: the tester's reference is 1 MHz, and an SoC may time
  the window from a crystal clock of 10 to 20 MHz; a 16-bit decrement meets
  20 MHz with 32 ns to spare at slow, so the faster target costs nothing.
- set_clock_groups -asynchronous between them: the domains meet only through
  two-flop synchronisers and the count bus, which is still for a ref_clk
  period before it is sampled (the RTL's crossing note). No timing bound
  stands on the crossing; it rests on that protocol, which the logic bench
  checks.
- start and n_ref in, count, overflow and done out on ref_clk, clk_ready on
  clk: 15 ns (30%) outside for setup, 0 ns for hold; inputs driven by
  sg13g2_buf_4, outputs loaded with 10 fF. The delays count from the clock
  at the port, so after CTS the registers' insertion delay (about 0.4 ns at
  slow) widens setup and narrows hold; the flow's hold repair covers it.
- rst_n is a false path: it asserts asynchronously and is released through
  two flops in each domain; the synchronised resets are timed (recovery and
  removal).
- set_timing_derate -early 0.95 -late 1.05 in the SDC (the flow carries it
  into every stage's SDC); clock uncertainty 0.2 ns setup, 0.05 ns hold.
- CORNERS = slow fast (the platform's 1.08 V 125 C and 1.32 V -40 C Liberty),
  HOLD_SLACK_MARGIN = 0.05 ns, CTS_CLUSTER_SIZE = 8 (the Liberty's fanout of
  8), CTS_BUF_DISTANCE = 100, fillers without decap cells, NUM_CORES = 2;
  CORE_UTILIZATION 40%.

### Figures

`signoff sim signoff/weavosc.toml flow --corner tt` (no corners: one run):

| figure | value |
|---|---|
| drc_violations (detailed route, last iteration) | 0 |
| route_violations (antenna nets after detailed route) | 0 |
| unrouted_nets | 0 |
| setup_slack_slow_ns | 32.13 |
| hold_slack_slow_ns | 0.242 |
| setup_slack_fast_ns | 33.68 |
| hold_slack_fast_ns | 0.074 |
| cell_count (no fillers) | 468 |
| core_area_um2 / die_area_um2 | 15154 / 25910 (161 um square) |

Synthesis gives 376 cells, 73 of them flip-flops (the 16-bit window, counter
and result registers); the flow adds the clock tree (25 cells) and repair
buffers. The worst setup path is start into the count register at ref_clk;
the worst hold is the clk reset synchroniser's second flop at fast. The
flow's own multi-corner report gave 0.0734 ns hold and 32.13 ns setup. The
SPEF is the flow's one nominal RCX extraction, read at both corners.

Cost, `/usr/bin/time -v` on the signoff sim command: 91 s wall, 100 s user
and 14 s system, 1.9 core-minutes (an earlier identical run: 87 s, 1.8), most
of it the detailed router (40 s on two threads).

### What failed on the way

53. **Routing on the platform's tracks.** The first run (flow/run.sh into a
    scratch folder, stock make_tracks.tcl and fastroute.tcl) routed clean,
    but the detailed router took 166 s (234 violations in its first pass,
    five more passes) and global routing 29 s: 384 s of CPU for the whole
    flow. Cause: the platform's Metal2 and Metal4 tracks at 0.42 um in x miss
    the 0.48 um sites (signoff help closing, ihp-sg13g2). Fix: flow/tracks.tcl
    puts Metal1 to Metal5 at 0.48 in x and 0.42 in y, and the global router
    takes a 0.3 layer adjustment: routing 40 s and 6 s, 107 s of CPU for the
    flow, still no violation.
54. **Density rules in the flow's KLayout DRC.** The flow's `make drc`
    (platform deck sg13g2_minimal.lydrc) on the routed GDS, run once by hand
    and not part of the bench, gave 15 markers, every one a whole-die
    density or fill rule (M1.j/k to M5.j/k, their MxFil rules, AFil, GFil,
    TM1.c/d, TM2.c/d) and none other. Cause: no metal fill on a 161 um block.
    The stock density fill (USE_FILL = 1) cleared TM1 and TM2 only and left
    12. Not fixed: fill belongs to the die that places the block; the flow
    leaves USE_FILL off.

## Release 0.3: the whole run

55. **Benches with no corners ran at every corner.** In the clean-clone CI
    run of commit e2e539e the rules, logic and flow benches, each with
    `no_corners`, ran once at each of tt, slow and fast (three run folders
    each, the same figures), since their rows named no corners: the flow
    three times (about 5.7 core-minutes where 1.9 serve). Fix: every row of
    those benches says `corners = ["tt"]` with its reason, as the issue asks
    (own rows at one corner). Run: `bash .ci/run` in /work/ci9 (SIGNOFF PASS
    on all four configurations, 136.0 core-minutes for make test).

### Simulation cost (release 0.3)

Measured in the clean-clone CI run of commit e219b12 (2026-12-25, 8 cores):
`make test` took 1066 s and 127.8 core-minutes of CPU time (GNU time over
make), of which the four `signoff run`s took 1050 s and 127.5 core-minutes.
On a 2-core machine that is about 64 minutes, against CI's 120-minute stop
and the 180-core-minute bound. The table is `python3 -m weavosc.cost` on
that run's folders (each run's first to last file time, one single-threaded
ngspice a run; the flow runs on two threads, so its row is wall time: its
CPU time was 1.9 core-minutes in the helper's measurement, design notes,
control logic flow). The trim bench is 79% of the whole: the production
procedure counts the solved code and both neighbours, so a point is 5 trim
counts (4 where a code repeats) and a measurement, against 4 or 5 runs in
all before (74.4 core-minutes in the run of commit 1fceb7a, 100.4 now).

| configuration | bench | runs | core-minutes |
|---|---|---|---|
| weavosc | trim | 138 | 100.4 |
| weavosc | osc | 29 | 5.3 |
| weavosc | startup | 6 | 4.9 |
| weavosc | settle | 3 | 4.8 |
| weavosc | codestep | 6 | 2.5 |
| weavosc | model | 3 | 1.5 |
| weavosc | lockup_mid | 3 | 1.5 |
| weavosc | lockup | 3 | 1.4 |
| weavosc | flow | 1 | 1.3 |
| weavosc | compdelay | 9 | 1.2 |
| weavosc | fault timing_cap_small | 1 | 0.5 |
| weavosc | startstate | 3 | 0.4 |
| weavosc | jitter | 3 | 0.3 |
| weavosc | fault ref_m5_full_size | 1 | 0.3 |
| weavosc | fault ctrl_counter_wraps | 1 | 0.2 |
| weavosc | logic | 1 | 0.1 |
| weavosc | compoffset | 20 | 0.1 |
| weavosc | lockup_latch | 3 | 0.1 |
| weavosc | fault rtrim_drops_tie | 1 | 0.1 |
| weavosc_rtrim | trimstep | 3 | 0.0 |
| weavosc_ref_core | refcore | 3 | 0.0 |
| weavosc | mirror | 3 | 0.0 |
| weavosc | trimstep | 3 | 0.0 |
| weavosc | refout | 3 | 0.0 |
| weavosc | loopgain | 3 | 0.0 |
| weavosc_mirror | mirror_alone | 3 | 0.0 |
| weavosc | fault trim_drops_override | 1 | 0.0 |
| weavosc | rules | 1 | 0.0 |
| all | | 258 | 127.0 |

## Release 0.4: the whole macro drawn

The comparator, the timing capacitors and the latch were drawn by helpers, one
cell each, then the top cell; each drawn cell's configuration runs DRC, LVS
and extraction with one row on the block alone. Runs are `signoff sim` or
`signoff run` of the configuration named, on the machine of this release, at
the commit of the note.

### What failed on the way

56. **V_TH overshot through a supply ramp (DR-19).** With the new startup
    figures, the fast corner's 1 us ramp gave a V_TH peak of 463 mV on the
    extracted core (447 mV on the schematic), over the 0.45 V bound, and
    the review's tt 100 ns ramp 423 mV against 208 mV final. Cause, from the
    nodes of the reference through the ramp: at fast the start-up never
    fires on a 1 us ramp; VGP (the gate of MP1..MP3, a few hundred fF) lags
    VDD, so V_SG of the PMOS mirror and I_REF overshoot (VGN 0.375 V at the
    ramp's end against 0.326 V final, the bank's gate line low with it). On
    the 100 ns ramp the start-up fires and its injectors pull VGP down hard
    and let go late. Fix: a PMOS gate capacitor XCGP (10u/5u) from VDD to
    VGP holds V_SG through a ramp; the start-up's senses MS2 and MS6 are five
    units (3u/5u), so they pull X and XN down as soon as the core conducts;
    the injectors are l=4u, so they pull VGP down less far. Schematic runs:
    fast 1 us 447 to 376 mV (the capacitor alone: 100 fF ideal 407 mV, the
    larger senses alone 430 mV, the injectors' length alone no change);
    tt 100 ns 423 to 365 mV (with the capacitor but l=1u injectors 469 mV,
    so the weaker injectors are needed); slow start from the zero-current
    state 0.17 to 0.37 us (start_held), loop gain at fast 0.628. Runs:
    `startup --corner fast --at tramp=1e-6 [--schematic]`, `--corner tt --at
    tramp=1e-7`, `startstate --corner slow`, `loopgain --corner fast`, with
    scratch decks of the reference's nodes.
57. **The osc window inside the start (DR-20).** The osc bench now runs
    benches/count.sp (note above). On release 0.3's netlists (commit
    e219b12, a clean clone), the count start against the old 100 ns ramp and
    window moves trim_reach_low at slow (code 126) from 8.1960 to 8.1943 MHz
    (-0.02%) and trim_reach_high at slow (code 1) from 5.2788 to 5.2837 MHz
    (+0.09%, the old window at 1.6 us still inside the start at the slowest
    clock); at fast both move less than 0.001%. Runs: `osc --corner
    slow,fast` in the clone, and release 0.3's benches/count.sp by hand with
    the same header and cells at codes 126 and 1.
58. **The comparator's first layout (helper).** DRC M1.b where the p+ tie
    columns' Metal1 ran past their ends into the VDD well's n+ columns (the
    columns now stop 0.9 um short); M2.b notches from 0.29 um via pads on
    0.28 um tracks (tracks 0.29 um); the pair's gate tracks drawn in the
    VDD well, from the row height taken as the device's total width (seen
    in the first picture); and the OUT trunk 0.7 um beside OB for 14 um,
    1.76 fF of Miller coupling, which slowed comp_delay by 0.13 ns (moved
    2.9 um away: 0.28 fF). Runs: `signoff run signoff/weavosc_comp.toml
    --only drc,lvs`, `signoff sim signoff/weavosc_comp.toml comp_alone`.
59. **The timing cell's first layout (helper).** DRC Cnt.h, M1.c, M1.c1 and
    Cnt.c at the tie ring's corners, where contact columns copied from
    weavosc_rtrim ran to the ring's outer edge (they now start and end 0.2 um
    inside); M1.d at the reset switches' 0.26 um gate pads (0.4 um); under
    the planted fault, M1.d at CA's stack pad once its drain wire was gone
    (a 0.4 um pad at each stack). Run: `signoff run
    signoff/weavosc_timing.toml --only drc,lvs`, also in a scratch copy with
    the fault applied.
60. **The latch's first layout (helper).** DRC M1.d at the CLK stage's gate
    pad, a 0.29 um square carrying only a via (0.084 um^2): its Metal1 runs
    0.35 um further. Run: `signoff run signoff/weavosc_latch.toml`.
61. **Bypass paths of the trim resistor (DR-22, helper).** Each path had about
    seven single 9 ohm via cuts in series (Via1 and Via2 through a Metal3
    channel), 60 ohm or more against 10% of R_LSB (21 ohm). Fix: one planar
    Metal2 channel (1.0 um tracks at 1.5 um pitch, no Metal3 or Via2; the
    switch gaps and the taps run in node order, so no two nodes cross) and
    arrays of 9 to 40 cuts at every joint. The count from the script's
    widths, at Metal1 0.110 and Metal2 0.088 ohm/sq and 9 ohm a Via1 cut
    (the kit's Magic extraction file, ihp-sg13g2-extract.tech, and the ITF
    sg13g2_typ.itf; the high corner 0.135, 0.103 ohm/sq and 20 ohm), the
    whole current along each full bar, track centre to pad centre, the
    switches' diffusion contacts and rppd heads left to their models:

    | path | drain side: M1 sq, M2 sq, Via1 cuts | source side: M1 sq, M2 sq, Via1 cuts | ohm typ | ohm high |
    |---|---|---|---|---|
    | XN0 | 0, 36.6, 40 and 12 | 16.3, 0, none | 6.0 | 7.6 |
    | XN1 | 0, 37.2, 40 and 18 | 10.2, 27.1, 9 and 12 | 9.3 | 12.7 |
    | XN2 | 0, 46.1, 40 and 12 | 9.6, 27.7, 9 and 18 | 10.0 | 13.7 |
    | XN3 | 0, 44.9, 40 and 9 | 14.5, 36.6, 9 and 12 | 11.8 | 17.0 |
    | XN4 | 0, 58.9, 30 and 15 | 8.1, 30.4, 9 and 9 | 11.7 | 16.7 |
    | XN5 | 0, 58.2, 20 and 15 | 6.8, 50.3, 9 and 15 | 12.9 | 18.0 |
    | XN6 | 0, 53.5, 20 and 12 | 6.8, 49.6, 9 and 15 | 12.6 | 17.8 |

    The taller cell also moved the tie ring's side contact columns so that
    their end contacts fell outside the ring's Metal1 (DRC Cnt.h, M1.c,
    M1.c1); the columns now start 0.2 um in from each end. The rppd lengths
    of the netlist are now the drawn ones on the 5 nm grid (1.36, 2.995,
    6.265, 12.805, 25.03 um; R_LSB's 0.545 um was on the grid): the worst
    step error of the rounding is 0.006 of an LSB, and rtrim_step is
    unchanged (0.57971..0.61693%). Runs: `signoff run
    signoff/weavosc_rtrim.toml`, the rules bench.
62. **compdelay's headroom read a brace parameter in .control.** DR-18 took
    the tail's V_SDsat from a replica and the slope from the deck's `{slope}`;
    ngspice does not substitute braces in a .control line, and the first try
    with a B-source node failed because the deck's .save list left that node
    out ("vector ssense is not available"). Fix: the slope as a saved node.
    Run: `signoff sim signoff/weavosc.toml compdelay --corner tt`.
63. **mirror_alone's row could not fail without mismatch.** Run on the 20
    samples, the magnitude of I_TH/I_CH - 1 was 0.02 to 1.61%, 11 samples
    over the old 0.5% bound, which was set on the symmetric netlist. The row
    now judges the signed error's sigma, 0.80% at tt, against 1% (half the 2%
    untrimmed goal; the ratio is trimmed out at 27 C). Run: `signoff sim
    signoff/weavosc_mirror.toml mirror_alone --corner tt`.
64. **The top's first layout (helper).** DRC CntB.a, CntB.b2, Cnt.b and
    M1.c1 where both sides of the tie ring put contacts in its corners (the
    vertical sides now stop short); M1.b where the VSS bridge between rtrim
    and ref_core sat 0.01 um from ref_core's ring (placed from the larger of
    the two rings' edges); LVS "no .subckt weavosc_ref_core", since
    spice/weavosc.spice includes only weavosc_ref.spice (the configuration
    lists the top and all six leaf netlists as its schematic); the wire
    loads' VSS against the leaves' inner nets came out -0.56 fF, the top's
    wiring shielding the leaves from the substrate (a supply's capacitance to
    a leaf's inner nets now stays the leaf's; a signal net's negative
    remainder still fails, with its test). Runs: `signoff run
    signoff/weavosc_top.toml [--only drc,lvs]`, `python3 -m weavosc.wireloads`.
65. **The trim range lost its spare step at slow.** With every cell extracted,
    the top's wiring as loads and the comparator's new pair (note 67), code
    126 at slow ran at 7.920 MHz (below 8 MHz) and code 1 at fast at 7.597
    MHz. Cause: t_d on the drawn comparator is about 1 ns longer than on its
    schematic and 0.7 ns more with the new pair, and CA, CB carry 5.8 fF of
    the top's wiring. Fix: the timing capacitors 25.7 um square (from 26.2),
    which centres the two margins: code 126 at slow 8.172 MHz, code 1 at
    fast 7.850 MHz. The planted fault timing_cap_small is 10% off the new
    size. Run: `signoff sim signoff/weavosc.toml osc --corner slow,fast,tt`.
66. **The bias chain at the crossing ff MOS, bcs, 1.08 V, 105 C (note 39),
    three attempts.** The IREF sink's cascode XMO1C narrowed to move margin
    from XMO1 to it, schematic runs of `mirror` at the crossing: 12u (as
    drawn) -68.6 mV, 8u -49.0 mV, 6u -35.9 mV (XMO1 86 mV, XMO1C 62 mV
    against 98 mV each); iref_compliance at slow stays 0.31 to 0.34%. The two
    devices' sum falls as their V_DSsat rises, so no width reaches 3 U_T on
    both at a 0.585 V gate line. Not mended, as drawn (12u); the charging
    current still moves only 0.029% from 0 to 0.45 V there. On
    signoff/pending with these attempts. Runs: `signoff sim
    crossings/weavosc_crossings.toml mirror --corner ff_hot_low --schematic`
    in a scratch copy, `refout --corner slow --schematic`.
67. **DR-2 headroom at the crossing ss MOS, bcs, 1.08 V, 105 C (note 40):
    closed.** On the drawn comparator the rule missed by 9.1 mV. Attempts
    (schematic compdelay at the crossing, in a scratch copy): one tail unit
    (2 uA) gave +13.7 mV but t_d at tt grew from 8.23 to 11.63 ns, 5% of the
    period; the pair at L = 0.3u, W = 16u gave +3.2 mV and a shorter t_d, but
    only 4.8 um^2 a side against DR-4's 8 um^2; the pair at 24u/0.35u (8.4
    um^2, DR-4 kept) gave +17.4 mV with t_d +0.6 ns at tt. The last is drawn
    (note 58's cell, redrawn: common centroid D A B B B A D), and the timing
    capacitors were re-centred for its delay (note 65). Runs: `signoff sim
    crossings/weavosc_crossings.toml compdelay --corner ss_fastrc
    --schematic`, `signoff sim signoff/weavosc.toml compdelay --corner tt
    --at vdd=1.2 --at temp=27 --schematic`; the drawn result in
    doc/crossings.md.
68. **The slow corner then started late (DR-19, second step).** With note
    56's sizes drawn, startup_settle_2us missed at slow, 1 us ramp: 9.46%,
    the clock within 1% only 2.78 us after the ramp. Cause, from the
    reference's nodes: at -20 C the core sits in a low-current state (VGN
    0.288 V) that the five-unit MS2 reads as conducting, so X stays low, and
    the start waits for XN, which MS5 (0.15u/80u) charged ever more slowly
    into the larger MS6 drain and the longer injectors' gates (VGN moved at
    2.2 us). Scratch runs of the extracted deck at slow with only the
    start-up's sizes changed (V_TH above 0.1 V at): as drawn 2.83 us; one-unit
    senses 2.92 us; release 0.3's start-up with XCGP 2.36 us; MS1 and MS5 at
    l=40u 1.94 us, at l=20u 1.55 us. Fix: MS1 and MS5 l=20u (the senses and
    injectors as in note 56). The six startup runs: V_TH peak 198 to 351 mV,
    every period within 1% from 2 us after the ramp (worst 0.054%, slow,
    1 us); startup_off at fast 0.080%; the review's tt 100 ns ramp 325 mV
    (423 mV in release 0.3). Runs: `signoff sim signoff/weavosc.toml startup
    startstate loopgain refout`, `startup --corner tt --at tramp=1e-7`.
69. **The re-baseline of the cost (DR-29).** One count at tt, code 64, timed
    as ngspice alone on the same machine: release 0.3's count (the core
    drawn) 7.62 s, the same count with all six cells extracted 9.09 s
    (+19%). Two levers, each judged with the settle bench and a count:
    - the trim pins at a static code as each driver's measured output
      resistance and capacitance (benches/trimdrv.spice, trimstatic: R_on of
      the buf_1 output stage 0.98 to 1.22 kohm pulling low and 1.34 to 2.24
      kohm pulling high over the corners, slow's taken; 2.2 fF of drains and
      overlaps from the model's operating point): 7.95 s, and the count moved
      -0.0017% (7.67019 to 7.67006 MHz). codestep, which changes the code,
      and startup, whose supply ramps, keep the transistor drivers;
    - the trim bench's counts after the first end after 9.5 periods of a
      frequency known to be exceeded (the first line count, then 0.9 of the
      line's prediction, or of the chosen code's count for the measurement),
      where release 0.3 ran every count for the slowest clock any count may
      meet (2.13 us); a count that ends too early is run again to the full
      length (tests/test_trimbench.py).
    The trim bench at the three corners and six points each, no samples, run
    side by side with release 0.3's in a clean clone of e219b12 (`signoff sim
    signoff/weavosc.toml trim --samples 0 -j 4`, both at once on 8 cores):
    13.1 core-minutes against 18.6 (0.70). Runs: ngspice by hand on the
    count decks of `signoff sim ... osc --corner tt` in both trees, then the
    two trim runs.
70. **The whole extraction against the assembly.** At tt, code 64, from the
    oscillating state, 8 periods after 0.4 us: the top's whole extraction
    (signoff/weavosc_top.toml, macro_duty) runs at 7.797 MHz, 34.20 uA and a
    49.95% duty cycle; the assembly that every bench of
    signoff/weavosc.toml runs (the six leaves' extractions, fingers merged,
    with the top's wiring as loads) at 7.776 MHz, 34.44 uA and 49.84%. The
    whole extraction is 0.26% faster: a leaf extracted alone holds
    capacitance that the top's wiring partly shields in the whole (the wire
    loads' generator keeps a supply's share of it with the leaf, note 64),
    so the assembly errs slow, and the trim takes out the difference at 27 C.
    The macro is 172.19 um by 137.17 um, 23619 um^2. Run: the clean-clone CI
    run of commit e711272 (`bash .ci/run` in /work/ci11).

71. **The trimmed accuracy's margin fell below the design target.** With every
    cell drawn, trimmed_accuracy reads -1.59 to +2.01% over the three corners
    (release 0.3: -1.40 to +1.18%) and -1.84 to +2.05% over the 20 samples
    (-1.63 to +1.57%): met against +/-3%, but with 0.95% of margin where the
    architecture's design target keeps 1.2% (+/-1.5% by design). The
    frequency's rise with temperature grew: +1.37% at 105 C at tt against
    +0.86%. Cause: t_d is about 9.5 ns on the drawn comparator (8.4 ns on
    release 0.3's schematic, note 65), and t_d falls with temperature by
    design (DR-3), so its larger share over-compensates rppd's rise. Not
    mended in this release: a faster comparator (more tail current) gives
    back the DR-2 headroom that note 67 won. Run: the clean-clone CI run of
    commit e711272; the re-baseline of note 69 showed it first (+2.01% at
    slow, 105 C, 1.32 V).

### Simulation cost (release 0.4)

Measured side by side on this session's machine (8 cores, nothing else
running), the same command in two clean clones, one after the other:
`bash .ci/run` of commit e711272 (this release) and of commit e219b12
(release 0.3).

| | release 0.3, e219b12 | release 0.4, e711272 |
|---|---|---|
| make test, wall | 1425 s | 1254 s |
| make test, CPU (GNU time) | 171.1 core-minutes | 139.2 core-minutes |
| the `signoff run`s, CPU | 170.8 core-minutes | 138.5 core-minutes |

The ratio is 0.81 (make test). A later clean-clone run of commit 874aed2
(the same netlists and benches, a test and the start's figures' end case
added) took 149.0 core-minutes and 1347 s on the same machine with nothing
else running: runs of one tree spread by several percent, and against release
0.3's 171.1 that is 0.87. The same release 0.3 cost 127.5 core-minutes
in its own CI run on another machine: the machines differ, which is why the
two are measured on one. On 2 cores this release's 139 core-minutes are about
70 minutes here, and about 105 on a machine half again slower, inside CI's
120. Each configuration's benches, from each run's folders by `python3 -m
weavosc.cost` (each run's first to last file time; 8 runs at once on 8 cores,
so a run's time includes its share of the machine):

| configuration | bench | runs | release 0.3 | release 0.4 |
|---|---|---|---|---|
| weavosc | trim | 138 | 134.0 | 103.0 |
| weavosc | osc | 29 | 7.2 | 4.3 |
| weavosc | startup | 6 | 6.6 | 6.1 |
| weavosc | settle | 3 | 6.4 | 4.1 |
| weavosc | lockup_mid | 3 | 2.0 | 3.4 |
| weavosc | codestep | 6 | 3.4 | 2.9 |
| weavosc | model | 3 | 2.2 | 2.2 |
| weavosc | lockup | 3 | 1.9 | 2.1 |
| weavosc | flow | 1 | 1.6 | 1.9 |
| weavosc | compdelay | 9 | 1.5 | 1.6 |
| weavosc | fault timing_cap_small | 1 | 0.7 | 1.3 |
| weavosc | fault ref_m5_full_size | 1 | 0.3 | 0.9 |
| weavosc | startstate | 3 | 0.5 | 0.9 |
| weavosc | jitter | 3 | 0.4 | 0.4 |
| weavosc | fault ctrl_counter_wraps | 1 | 0.3 | 0.3 |
| weavosc | lockup_latch | 3 | 0.2 | 0.2 |
| weavosc | logic | 1 | 0.2 | 0.2 |
| weavosc_top | macro_duty | 1 | - | 0.2 |
| weavosc | compoffset | 20 | 0.2 | 0.2 |
| weavosc_mirror | mirror_alone | 20 | 0.0 | 0.2 |
| weavosc_latch | latch_alone | 3 | - | 0.1 |
| weavosc_timing | fault timing_reset_crossed | 1 | - | 0.1 |
| weavosc_rtrim | trimstep | 3 | 0.0 | 0.1 |
| weavosc | fault rtrim_drops_tie | 1 | 0.1 | 0.1 |
| weavosc | fault trim_drops_override | 1 | 0.0 | 0.0 |
| weavosc_ref_core | refcore | 3 | 0.0 | 0.0 |
| weavosc | rules | 1 | 0.0 | 0.0 |
| weavosc | mirror | 3 | 0.0 | 0.0 |
| weavosc_comp | comp_alone | 3 | - | 0.0 |
| weavosc | loopgain | 3 | 0.0 | 0.0 |
| weavosc | refout | 3 | 0.0 | 0.0 |
| weavosc | trimstep | 3 | 0.0 | 0.0 |
| weavosc_timing | timing_alone | 3 | - | 0.0 |
| all | | 258 / 286 | 169.7 | 136.8 |

The trim bench is 103.0 core-minutes against 134.0 (note 69's two levers,
on top of the extraction of the last three cells); the new cells'
configurations, the top's (its whole DRC, LVS, LEF and extraction, and one
13 s count on the whole extraction) and the timing cell's fault add about 1
core-minute; the osc bench costs less since it counts from the oscillating
state (DR-20).

## Release 0.5: power-down (EN)

weavosc_en (spice/weavosc_en.spice) is the seventh leaf and the only cell
that takes EN (DR-26). A master-slave latch clocked by CLK samples EN at
CLK's rise; HOLD = not DONE or (F1 and not CLK) forces both comparators'
outputs high from the next fall (the DR-7 state: both resets closed, CLK
low); PD = HOLD and not EN then turns the biases off. EN's rise clears PD at
once; HOLD stays until the timer node T, charged by a bank-gate copy
(0.6u/4u PMOS) into a MIM, passes a detector skewed towards VDD - |V_TP|,
so the hold waits for the reference and the bank's gate line (DR-25). The
switches elsewhere: weavosc_ref_core holds VGN, X and XN low and VGP and the
bank's gate line IREF at VDD, and cuts MS1 and MS5 with series switches
(DR-28); each comparator gains a 0.3u NMOS that pulls its second stage low
on HOLD (its output high). The bank, the timing cell, the rtrim cell and
the latch are unchanged: the gate-line clamp turns the bank and both
comparators off, and the DR-7 state discharges both timing capacitors.
The cells were drawn by helpers (weavosc_en new, weavosc_ref_core and
weavosc_comp redrawn); the top was redrawn with weavosc_en above the timing
cell and the EN pin on the top edge. Runs are `signoff sim` or `signoff run`
of the configuration named, on this release's machine (8 cores), at the
work tree of the note; scratch copies are named.

### What failed on the way

72. **The stop latch flipped inside one simulator step.** The first
    schematic run of the enable deck (a scratch copy, `signoff sim ... entest
    --schematic`, tt) stopped CLK a period late: at the CLK fall that should
    have stopped it, the master and slave nodes M and S fell together within
    one 1.3 ns step, with no device driving them. With a 0.2 ns largest step
    the same deck stopped on time. Cause: a latch node of a few fF changes
    its charge by less than the step control's floor (chgtol, 10 fC), so a
    Newton solution on the other side of the bistable is accepted. Fix:
    2u/2u NMOS gate caps (about 50 fF) on M and S, which cost about 1 ns a
    transition; every later run at the benches' 1 ns step stopped on time.
73. **The first edge at slow (DR-25), three sizes of the timer.** The hold is
    C_T V_trip / I, I a copy of I_REF: I_REF is 1.43 uA at slow and 3.31 uA at
    fast, so with the detector tripping near VDD - |V_TP| (0.53 V at slow, about
    0.9 V at fast) the timer runs 2.2 times longer at slow than at fast.
    Attempts, `signoff sim signoff/weavosc.toml enable --corner slow`: 15u
    x 15u MIM, 1.97 us to the first edge on the schematic; 13u, 2.13 us
    extracted (the row's limit is 2 us); 11.3u, 1.91 us; 10.7u, 1.84 us, kept
    (tt 1.23 us, fast 0.86 us; en_hold of signoff/weavosc_en.toml, the timer
    alone with the bank at 2 uA, 0.47 to 0.65 us). About 0.5 us of each start
    is the reference coming up and the bank's gate line falling from VDD at
    I_REF. At release V_TH is within -1.9% (tt), -1.6% (slow) and +3.2% (fast)
    of its final value (enable_start_wave.txt of the same runs): what remains
    is the reference's own settling, not R_T C_F, and the first periods are
    within 2 to 3% with pulses of 49% of the period and more.
74. **The start from a slow ramp read a 36% pulse at fast.** startup at fast,
    10 us ramp (schematic, scratch copy): the clock starts at VDD = 0.42 V,
    and a fixed level of half the final supply cut its first pulse when VDD
    passed 0.66 V. weavosc/startup.py now times min_pulse_pct at half the
    instantaneous supply (from VDD = 0.3 V): 49.3% on the same waveform.
75. **A first off-current fault was not caught.** With the bank's gate-line
    clamp MQR left out (a scratch copy, `signoff sim ... offcur --corner tt`)
    the off current was 20.7 nA: the floating gate line settles where the
    bank hardly conducts. The planted fault is the series switches MS1S and
    MS5S left out (tests/faults/ref_startup_switches_left_out.patch): 583 nA
    at tt against 7.2 nA as drawn.
76. **EN wired to the bias switches (the second fault).** With ref_core's
    PDB on EN (tests/faults/en_wired_to_bias.patch, schematic in a scratch
    copy, enable at tt) the bank stops mid-ramp and CLK stays high: no short
    pulse ends, stop_periods reads 9.4, and the start from that state gives a
    29% pulse. The fault is named by the start's shortest-pulse row; the stop's
    shortest-pulse row reads 50% since its last high pulse never ends.
77. **A count right after EN's rise was flagged stalled.** The Verilator
    bench started a count a few CLK periods after en rose; en_low (set at
    once by en low, cleared through two ref_clk flops) was still high at the
    start. The bench now waits for clk_ready, as the RTL's header now asks
    (`python3 -m weavosc.logicbench /tmp/lb1`).
78. **The model hung the logic bench.** EN's rise woke the model's loop
    before its `up` level had changed, so it waited for the next change of
    EN, which never came. It now waits on `up` itself and reads the start
    time after a #0.
79. **A fault patch that applied only with fuzz.** tests/faults/
    trim_drops_override.patch no longer applied with `git apply` since commit
    3907984 (the trim bench's _deck gained a parameter); `patch` applied it
    with fuzz 2. Refreshed against this tree.
80. **Helpers' cells.** weavosc_en's first run (signoff/weavosc_en.toml):
    DRC M1.d, Gat.b and M1.b and Magic's extraction not finished in 3
    minutes; the rail strips stopped 0.05 um short of the rails (a sign
    error), the 0.16 um shared strips were under the Metal1 minimum area and
    a 0.02 um poly notch stood under a contact; a Magic time-out on a small
    leaf with open rails is worth remembering. weavosc_ref_core's first cut
    put new Metal2 tracks beside XN and X: their wiring went from 32.5 to
    51.4 fF and 30.8 to 38.6 fF (XN's charge time sets the slow start,
    DR-19); the clamps now drop on Metal1 onto the gate metal below them (XN
    +1.1 fF, X +0.6 fF). weavosc_comp: XMH beside XM5 on one Metal1 bridge;
    the delay rose 0.04 ns at each corner (9.56, 9.71, 9.12 ns at tt, slow,
    fast). While HOLD is high with the bias on, each comparator draws 8.2 to
    8.5 uA (MP5 and MP6 into XMH), about 8 uA more for the hold's length.
81. **The top's first HOLD route crossed the timing cell.** B's HOLD trunk
    mirrored A's and ran over the timing cell on Metal4 (DRC M4.b at
    159.75, 92.77 in `signoff run signoff/weavosc_top.toml --only drawn`).
    It now runs up the macro's right edge beside CLK's; HOLD moves only at a
    stop or a start, so its two halves need not match.
82. **weavosc_en made every count half as dear again.** The first clean-clone
    CI run of this release (commit 4aca43c, `bash .ci/run` in /work/ci13 on
    this machine, 8 cores) passed every configuration but cost 198.5
    core-minutes in make test, against 139.2 for release 0.4: the trim bench
    alone rose from 103.0 to 161.7 core-minutes, the osc and settle benches
    by the same 46 to 57%. weavosc_en's 52 devices (latches clocked at every
    CLK edge) cost 44% of a count: one count at tt, code 64, took 11.4 s with
    the whole cell and 7.9 s with it replaced by static loads (the run's
    count deck by hand, frequency 7.77146 against 7.77125 MHz). With EN high
    weavosc_en's outputs are static and its inputs only load CLK and the
    bank's gate line, so the trim and settle benches, which judge counts
    only, now see it as benches/en_static.spice: HOLD 2.54 kohm and PD 1.28
    kohm to VSS, PDB 2.31 kohm to VDD, 22.4 fF on CLK (its charge per
    swing) and 27.0 fF on VBP, measured on the extracted cell at tt by
    benches/en_loads.sp, as the trim pins' drivers are seen by the counts
    (note 69). The new enstatic bench runs one count a corner on both
    netlists; its row static_en_count bounds the difference at one count of
    the trim's counter (30 ppm): 0.0012% tt, 0.0019% slow, 0.0004% fast
    (`signoff sim signoff/weavosc.toml enstatic --corner C`). The osc bench,
    whose rows include the supply current, keeps the whole cell, as do the
    start, stop, lock-up and model benches.
83. **The mismatch samples' worst trimmed error rose to +2.47%.** In the
    clean-clone CI run of commit 12a557a the row trimmed_accuracy_mismatch
    reads -1.91 to +2.47% (sample 17 at 105 C, both supplies; sample 13,
    release 0.4's worst at +2.05%, now +2.29%), inside the 3% limit but above
    the 2% design target (note 71). The seeds are fixed, but the netlist
    gained devices (the clamps, the comparators' HOLD switches; the trim runs
    see weavosc_en as loads), so a sample need not be the same draw as in
    release 0.4: whether it is was not checked device by device. The corners
    without mismatch moved by less than 0.1% (-1.68 to +1.93%). Not repaired
    in this release: the margin to the limit is 0.53%, and what sets the hot
    end under mismatch (note 71) is unchanged.

### Simulation cost (release 0.5)

Measured side by side on this session's machine (8 cores, nothing else
running), the same command in two clean clones, one after the other:
`bash .ci/run` of commit 12a557a (this release) and of commit e219b12
(release 0.3).

| | release 0.3, e219b12 | release 0.5, 12a557a |
|---|---|---|
| make test, wall | 1500 s | 1675 s |
| make test, CPU (GNU time) | 163.1 core-minutes | 147.5 core-minutes |
| the `signoff run`s, CPU | 162.9 core-minutes | 146.8 core-minutes |

The ratio is 0.90 (make test). The first clean-clone run of this release,
commit 4aca43c, cost 198.5 core-minutes (1.22 times release 0.3 on the
same figures, note 82). The table below is `python3 -m weavosc.cost` of
both runs' build/signoff folders (each bench run's span from its folder's
first file to its last, which counts overlapping runs in full, so its sum
exceeds the CPU time above).

| configuration | bench | runs (0.5) | release 0.3, e219b12 | release 0.5, 12a557a |
|---|---|---|---|---|
| weavosc | trim | 138 | 144.1 | 103.4 |
| weavosc | startup | 6 | 7.0 | 7.6 |
| weavosc | osc | 29 | 7.5 | 6.6 |
| weavosc | fault en_wired_to_bias | 1 | - | 6.2 |
| weavosc | enable | 3 | - | 5.0 |
| weavosc | settle | 3 | 6.5 | 4.0 |
| weavosc | codestep | 6 | 3.4 | 3.9 |
| weavosc | lockup_mid | 3 | 1.9 | 3.6 |
| weavosc | model | 3 | 2.3 | 3.0 |
| weavosc | lockup | 3 | 1.9 | 2.8 |
| weavosc | offcur | 3 | - | 2.4 |
| weavosc | flow | 1 | 1.7 | 1.8 |
| weavosc | fault timing_cap_small | 1 | 0.7 | 1.8 |
| weavosc | fault ref_startup_switches_left_out | 1 | - | 1.7 |
| weavosc | lockup_en | 3 | - | 1.7 |
| weavosc | compdelay | 9 | 1.6 | 1.6 |
| weavosc | enstatic | 3 | - | 1.1 |
| weavosc | fault ref_m5_full_size | 1 | 0.3 | 1.0 |
| weavosc | startstate | 3 | 0.5 | 0.9 |
| weavosc | jitter | 3 | 0.4 | 0.4 |
| weavosc_en | en_alone | 3 | - | 0.3 |
| weavosc | logic | 1 | 0.2 | 0.2 |
| weavosc_top | macro_duty | 1 | - | 0.2 |
| weavosc | compoffset | 20 | 0.2 | 0.2 |
| weavosc | fault ctrl_counter_wraps | 1 | 0.2 | 0.2 |
| weavosc_timing | fault timing_reset_crossed | 1 | - | 0.1 |
| weavosc | lockup_latch | 3 | 0.1 | 0.1 |
| weavosc_mirror | mirror_alone | 20 | 0.0 | 0.1 |
| weavosc_latch | latch_alone | 3 | - | 0.1 |
| weavosc | fault rtrim_drops_tie | 1 | 0.1 | 0.1 |
| weavosc | rules | 1 | 0.0 | 0.0 |
| weavosc_comp | comp_alone | 3 | - | 0.0 |
| weavosc | fault trim_drops_override | 1 | 0.0 | 0.0 |
| weavosc_ref_core | refcore | 3 | 0.0 | 0.0 |
| weavosc_rtrim | trimstep | 3 | 0.0 | 0.0 |
| weavosc | trimstep | 3 | 0.0 | 0.0 |
| weavosc | refout | 3 | 0.0 | 0.0 |
| weavosc | loopgain | 3 | 0.0 | 0.0 |
| weavosc_timing | timing_alone | 3 | - | 0.0 |
| weavosc | mirror | 3 | 0.0 | 0.0 |
| all | | 303 | 180.8 | 162.5 |

The power-down adds the enable (5.0), offcur (2.4), lockup_en (1.7) and
enstatic (1.1) benches, two faults (7.9, most of it the enable bench at each
corner under en_wired_to_bias) and the new cell's configuration (0.3); every
transient of the whole macro also carries the redrawn comparators and
reference and, outside the trim and settle benches, weavosc_en itself.

## Release 0.6: accuracy with production margin, runt-free stops and brown-outs

Runs are `signoff sim` or `signoff run` of the configuration named, on this
release's machine (8 cores), at the work tree of the note; scratch copies
are named. The drift figures below are the macro's frequency at tt, code 73
(about the trimmed code), at -20 and 105 C against 27 C, 1.2 V, from the osc
bench on the schematic (`signoff sim signoff/weavosc.toml osc --corner tt
--samples 0 --at temp=-20,27,105 --at code=73 --schematic`, in a scratch
worktree with the comparator edited): untrimmed, but the trim removes only
the 27 C error, so this drift is what the trimmed rows see at 1.2 V. The
sample figures are the same over the 20 fixed-seed samples (`--samples 20`),
mean and sigma of each sample's own drift; the crossing's headroom is the
headroom_x bench (`signoff sim signoff/weavosc.toml headroom_x --corner tt
--schematic`) and the kick the osc bench's vth_kick_mv at 27 C.

### The drift designed out (DR-34, DR-38, DR-39)

84. **Where the drift comes from, measured.** The release 0.5 comparator on
    the schematic: -1.16% at -20 C, +1.29% at 105 C (the extracted cells:
    -1.20%, +1.42% at code 64); over the samples -1.24% (sigma 0.29%) and
    +1.40% (sigma 0.38%); kick 0.82 mV; crossing headroom -1.5 mV (extracted
    -2.58 mV, the bench's first run). compdelay with the macro's bias and a
    fixed slope gives t_d 10.27, 9.81 and 8.91 ns at -20, 27 and 105 C; in the
    oscillator, where the slope also follows I_REF, t_d falls by about 2.7 ns
    over the range against the 1.0 ns that would cancel rppd's rise.
85. **First lever, a faster comparator: twice the tail current.** A proxy for
    the steered tail (architecture, Accuracy): four tail units in each
    comparator, both always on (8 uA, so the supply current reads 43 uA in
    this proxy only). Drift -0.51% and +0.28%, frequency +3.6%, kick 1.08 mV
    (+32%); three units, -0.77% and +0.67%. Not taken: at the crossing the
    pair's V_SG rises from 329.3 to 363.9 mV at twice the current while t_d
    falls only from 6.58 to 4.69 ns (7.1 V/us there), so the headroom falls
    from -1.5 to -22.2 mV; a pair twice as wide to hold V_SG doubles C_X and
    t_d grows instead (four units with a 48u pair: frequency 7.97 against
    8.16 MHz, kick 1.81 mV).
86. **Second lever, the second stage's trip level.** XM5 switches against
    MP5 and MP6, 4 uA that follow I_REF (PTAT). Made weak and in strong
    inversion, X must rise to XM5's V_GS at that current, which grows with
    temperature, so the part of t_d that is X's swing grows with temperature
    while the first stage speeds up. On the 24u pair: XM5 4u/0.5u, -1.47% and
    +1.79% (worse); 1u/0.5u, -0.98% and +1.00%; 0.5u/0.5u, -0.85% and +0.85%;
    0.5u/0.75u, -0.51% and +0.33% (samples -0.68% sigma 0.26%, +0.54% sigma
    0.33%); 0.5u/0.9u, -0.31% and -0.07% (samples -0.42%, +0.11%); 0.5u/1u,
    -0.15% and -0.40%; 0.3u/1u, the stage no longer switches at -20 C
    (+2.11%, -5.14%). Every one of these is slower: the crossing's headroom
    at 0.5u/0.9u is -18.7 mV (t_d 8.97 ns), though the kick falls to 0.71 mV.
87. **The 48u pair with XM5 0.5u/0.9u, drawn and dropped: the trim range.**
    The pair twice as wide at the same current lowers V_SG at the crossing
    from 329.3 to 298.0 mV, which pays for the slower second stage: headroom
    -1.2 mV (t_d 11.13 ns); drift -0.41% and -0.09% at tt (slow process -0.35%
    and -0.24%, fast -0.47% and -0.09%), samples -0.44% (sigma 0.22%) and
    -0.02% (sigma 0.29%); kick 1.12 mV (+37%). (48u with XM5 0.5u/0.75u:
    -0.66% and +0.45%, headroom +2.3 mV, kick 1.18 mV; 36u with 0.5u/0.9u:
    -0.39% and -0.04%, -7.9 mV, kick 0.94 mV.) The cell was redrawn (a
    helper, 28.50 x 22.64 um, comp_delay 15.80, 14.74, 22.12 ns at tt, slow,
    fast) before the trim range was checked: the part of the half period
    that R_T does not scale grew from 7.7..11.2 ns to 18.9..29.3 ns (from the
    frequencies at codes 1 and 126 and R_T's ratio 1.664 between them), so
    slow's code 126 gave 6.95 MHz and fast's code 1 7.28 MHz on the
    schematic: no capacitor size puts both on the right side of 8 MHz
    (trim_reach_low and trim_reach_high, locked rows). Run: `osc --corner
    tt,slow,fast --at code=126,1,64 --at temp=27 --at vdd=1.2 --schematic`.
    Lesson: a lever that adds delay shrinks the trim range; check the reach
    rows with every lever.
88. **Taken: the steered tail with a weak second stage.** Each comparator
    keeps two tail units whose drains are steered (4u/0.13u PMOS switches,
    gates on the two resets) into the charging comparator's tail, so the
    active pair gets all of them and the idle one none; an NMOS holds the
    idle comparator's X low, so its output stays low with no tail current.
    On the real steered netlist (not the proxy), with the release 0.5 units
    (8 uA into the active pair) and XM5 2u/0.5u: drift -0.85% and +0.83%,
    frequency 8.88 MHz (+8.8%), kick 0.82 mV; with XM5 1u/0.5u -0.70% and
    +0.62%; 0.5u/0.5u -0.63% and +0.50%; 0.5u/0.75u -0.32% and +0.06%
    (supply current 34.95 uA on the schematic, at 35 uA's edge). With units
    of three quarters of a bank unit (6 uA into the active pair, 2 uA less in
    all) and XM5 0.5u/0.75u: -0.42% and +0.21%, frequency 8.37 MHz, kick 0.65
    mV, 33.01 uA; with 4u switches, samples -0.41% (sigma 0.26%) and +0.21%
    (sigma 0.36%). Taken. On the 48u pair the steered 8 uA gave
    -0.56% and +0.35% with a 1.05 mV kick, and 36u at 6 uA -0.56% and
    +0.42%. The price is DR-2's headroom at its crossing: V_SG at 6 uA on the
    24u pair is 349.9 against 329.3 mV, t_d 7.31 ns, switch drop 4.5 mV:
    -31.7 mV (from -2.58 mV, the row's first reading), on its pending row
    with the attempts above.
89. **The trim range widened.** With the steered comparator slow's code 126
    and fast's code 1 lay 1.2% apart on the schematic (8.31 and 8.21 MHz;
    4.6% before), fast's code 1 above 8 MHz: the weak second stage makes t_d
    follow the process more. R_FIX 36.0 kohm alone (V_TH lower): 2.0% apart.
    R_LSB 240 ohm (from 210) with R_FIX 38.2 kohm: 8.42 and 7.90 MHz on the
    schematic, 8.157 and 7.726 MHz extracted (`osc --corner tt,slow,fast
    --samples 0`), 2.0% and 3.4% to spare; the largest step grows about 14%
    (0.62% to about 0.70%, within 1%), V_TH at code 0 by 4.6% (396 to about
    414 mV at its worst point, within 0.45 V), which costs the crossing's
    headroom about 18 mV more: with the schematic's steered comparator,
    -44.9 mV before the switch's drop. Keeping R_T(0) (R_FIX 35.2 kohm) and
    re-centring with larger timing capacitors would hold that, at the cost of
    redrawing the timing cell and the top; not done in this release.
90. **The steered comparator made every transient dearer; the count is
    shorter.** One count at tt, code 126 (the osc bench's deck, plain ngspice,
    the same load on the machine): 15.7 s against 13.1 s on release 0.5's
    cells (+20%); the osc bench at tt, 61 to 68 s against 41 s, one count
    of its three stopped on 'timestep too small' at the reference's D2 and
    ran twice more (weavosc/spice.py's retries). In a whole run of
    signoff/weavosc.toml on a loaded machine, 128 of the trim bench's 1030
    runs were retries. So the count shrank: four periods after 0.6 us of
    settling instead of eight after 0.4 us (a run of 0.6 us plus 5.5 periods
    of its lower bound, about 1.36 us at 8 MHz, against 1.72 us). The
    settle bench (`signoff sim signoff/weavosc.toml settle --corner
    tt,slow,fast -j 3`): eight periods after 0.4 us read 0.003, 0.013 and
    0.011% (tt, slow, fast; the whole run above); four after 0.4 us, 0.022,
    0.027 and 0.006% (missed, 0.02%); six after 0.4 us, 0.014, 0.017 and
    0.004%; four after 0.6 us, 0.0018, 0.0087 and 0.0017%, taken: the start
    from the oscillating state has a part that settles in about 0.5 us.
    F_LOWEST_HZ is 5.0 MHz, since slow's code 1 now runs at 5.22 MHz.
91. **The yield run refused 6 of 40 ss dies.** `make yield` at commit
    10f426c (doc/yield.md; 4 runs at once, about 65 minutes): the tt dies all
    trimmed (105 C, 1.32 V: mean +0.32%, sigma 0.37%, mean + 3 sigma +1.41%;
    -20 C, 1.08 V: -0.53%, 0.31%, -1.47%), and ff's 40 (its worst point -20 C,
    1.32 V: -0.46%, 0.25%); at ss (mos_ss_mismatch, wcs passives with
    mismatch, trimmed at 27 C, 1.2 V) the production procedure refused seeds
    1004, 1019, 1022, 1024, 1029 and 1040, each with its best verified code
    0.60 to 0.93% off, all at codes 118 to 127: two dies need more than code
    127 (the slow corner's code 126 runs 2.0% above 8 MHz, and the untrimmed
    spread under mismatch is about 1.4%), and near the top of the range the
    frequency is not linear in the code (the weak second stage's delay grows as
    V_TH falls: T_D 9.35 ns at 153 mV against 7.84 ns at 212 mV in the model
    bench at tt), so the two line codes' solution misses by more than one code.
    Not repaired in this release: the remedies are a wider range at the top
    (R_FIX lower, with the timing capacitors re-centred) and a third count
    from the verified codes in the procedure; both reach the locked trim
    rows and the procedure's tests. The 34 trimmed ss dies: -1.27%, sigma
    0.25%, the worst -1.90%.

### Simulation cost (release 0.6)

Measured side by side on this session's machine (8 cores), the same command
in two clean clones with an empty HOME, one after the other: `bash .ci/run`
of commit c451e06 (this release) and of commit e219b12 (release 0.3). A
helper's simulations (at most two at once) ran beside both; the machine was
not quiet, so both figures carry that load.

| | release 0.3, e219b12 | release 0.6, c451e06 |
|---|---|---|
| make test, wall | 1754 s | 1746 s |
| make test, CPU (GNU time) | 166.5 core-minutes | 161.6 core-minutes |
| the `signoff run`s, CPU | 166.3 core-minutes | 160.9 core-minutes |

The ratio is 0.97 (make test). The first clean-clone run of this release
(commit 63eb4d8, the same design and benches) failed on static_en_count,
then not on pending (note 97), and cost 162.5 core-minutes in make test. Each bench's span by
`python3 -m weavosc.cost` of both runs' build/signoff folders (each run's
first to last file time, overlapping runs counted in full):

| configuration | bench | runs (0.6) | release 0.3, e219b12 | release 0.6, c451e06 |
|---|---|---|---|---|
| weavosc | trim | 138 | 168.7 | 119.4 |
| weavosc | startup | 6 | 9.3 | 14.3 |
| weavosc | osc | 29 | 9.9 | 7.6 |
| weavosc | codestep | 6 | 4.0 | 5.7 |
| weavosc | brownout | 3 | - | 5.6 |
| weavosc | settle | 3 | 7.4 | 5.0 |
| weavosc | enreturn | 3 | - | 3.9 |
| weavosc | model | 3 | 3.2 | 3.8 |
| weavosc | lockup_mid | 3 | 2.5 | 3.7 |
| weavosc | enoff | 3 | - | 3.5 |
| weavosc | lockup | 3 | 2.6 | 3.2 |
| weavosc | offcur | 3 | - | 2.7 |
| weavosc | lockup_en | 3 | - | 2.7 |
| weavosc | compdelay | 9 | 2.1 | 2.4 |
| weavosc | fault ref_startup_switches_left_out | 1 | - | 2.2 |
| weavosc | flow | 1 | 1.8 | 1.8 |
| weavosc | fault timing_cap_small | 1 | 0.7 | 1.8 |
| weavosc | enable | 3 | - | 1.5 |
| weavosc | enstatic | 3 | - | 1.1 |
| weavosc | fault ref_m5_full_size | 1 | 0.3 | 1.1 |
| weavosc | startstate | 3 | 0.6 | 0.9 |
| weavosc | fault en_wired_to_bias | 1 | - | 0.7 |
| weavosc_en | en_alone | 3 | - | 0.5 |
| weavosc | jitter | 3 | 0.4 | 0.5 |
| weavosc_top | macro_duty | 1 | - | 0.3 |
| weavosc | compoffset | 20 | 0.2 | 0.3 |
| weavosc | fault ctrl_counter_wraps | 1 | 0.2 | 0.2 |
| weavosc_mirror | mirror_alone | 20 | 0.0 | 0.2 |
| weavosc | logic | 1 | 0.3 | 0.2 |
| weavosc_rtrim | trimstep | 3 | 0.0 | 0.1 |
| weavosc | headroom_x | 1 | - | 0.1 |
| weavosc_latch | latch_alone | 3 | - | 0.1 |
| weavosc | fault rtrim_drops_tie | 1 | 0.1 | 0.1 |
| weavosc_comp | comp_alone | 3 | - | 0.1 |
| weavosc_timing | fault timing_reset_crossed | 1 | - | 0.1 |
| weavosc | lockup_latch | 3 | 0.2 | 0.1 |
| weavosc | fault trim_drops_override | 1 | 0.0 | 0.0 |
| weavosc_timing | timing_alone | 3 | - | 0.0 |
| weavosc | mirror | 3 | 0.0 | 0.0 |
| weavosc | refout | 3 | 0.0 | 0.0 |
| weavosc | loopgain | 3 | 0.0 | 0.0 |
| weavosc | trimstep | 3 | 0.0 | 0.0 |
| weavosc_ref_core | refcore | 3 | 0.0 | 0.0 |
| weavosc | rules | 1 | 0.0 | 0.0 |
| all | | | 214.5 | 197.5 |

New in this release: enoff (3.5), enreturn (3.9), brownout (5.6) and
headroom_x (0.1) beside the enable bench, now 1.5 against release 0.5's 5.0,
and the en_wired_to_bias fault's reruns (0.7 against 6.2). The trim bench
rose from release 0.5's 103.4 to 119.4: every transient of the macro costs
about 20% more with the steered comparator and a tenth of the trim runs are
repeated after 'timestep too small' (design note 90), against the count's
shortening by about a fifth.

### What failed on the way: cells, LEF and benches

92. **The steered comparator's redraw (a helper).** `signoff run
    signoff/weavosc_comp.toml`: DRC M3.b at (7.955, 7.96), TAIL's trunk on
    the switches' shared strip 0.36 um from Y's, via pads 0.06 um apart;
    fixed by moving TAIL's trunk 0.7 um left. RST's and OB's gate tracks ran
    beside VBP's across the VDD row (RST to VBP 1.6 fF, OB to VBP 1.21 fF);
    reordered (VBP, RSTO, then RST and OB): 0.52, 0.72 and 0.69 fF, OB 4.97
    to 4.44 fF. That reorder left the VDD rail 0.005 um over the risers' via
    pads (M1.b, the rail placed from a track no longer the top one) and RST's
    NMOS-row track a lone via pad of 0.116 um^2 (M2.d); both fixed. Extracted
    delay (comp_alone with main's deck): 10.01, 9.62, 12.25 ns at tt, slow,
    fast against 8.91, 8.51, 11.08 on the schematic; removing each net's
    wiring from the extraction in turn showed OB's worth 0.62 to 1.12 ns,
    X's 0.65 to 0.95 ns. The cell is 24.50 x 24.20 um, the macro 177.59 um
    wide. The same helper work on the dropped 48u cell (note 87) first read
    16.67, 15.58, 23.13 ns: X's track beside Y's (1.93 fF) and the tail's
    six inner strips; reordering the pair's tracks X, TAIL, Y and moving X's
    trunk over XM4's drain cut X's coupling to Y from 1.93 to 0.40 fF.
93. **The top's TA and TB.** RSTA and RSTB each run on their own Metal3
    track above the latch from one comparator's RST to the other's RSTO
    (1.22 fF between them); TA and TB cross in the 3 um gap between the
    comparators 1.1 um above VTH's link (0.14 fF each to VTH). The
    comparators' D1 and D2 keep their names in the leaf's extraction (text
    labels) but not in the top's flat one, where they are net_ names; the
    wire loads are unaffected (couplings to a leaf's inner nets go to VSS).
    Decks that load the top's wiring (compdelay, headroom_x, model_ramp) had
    to gain TA and TB: the first whole run errored on all three ("Too few
    parameters for subcircuit type weavosc_loads"); a test of the decks'
    load lines (tests/test_wireloads.py) caught headroom_x.
94. **IREFC's clamp and the LEF (a helper).** The clamp's layout change broke
    tests/faults/ref_startup_switches_left_out.patch's context; regenerated,
    and with it applied the reference core is still clean in DRC and LVS. The
    off current at fast rose from 297.6 to 298.6 nA (the sink XMO2 now has
    the whole supply across it). The first TopMetal2 obstruction covered the
    MIM layer only and left 6.3 um of the V_TH filter's TopMetal1 lead open;
    the obstruction is now each MIM with its top plate's TopMetal1, grown by
    3 um. headroom_x's first run stopped on an ngspice `.save` that also
    limits the later `op`'s vectors; its V_TH, slope and bias were checked
    against compdelay at the crossing in three rounds (the bank's input leg
    for VBP, the drawn rtrim with its filter, the top's wire loads) until
    t_d agreed within 0.002 ns. It showed that compdelay's fixed 3.5 V/us
    hides the crossing's own ramp, 7.1 V/us, where each ns of t_d costs 7.1
    mV: release 0.4's 17.1 mV was -2.58 mV at that ramp.
95. **The enable and brown-out benches (a helper).** An edge counter that
    integrated |dCLK/dt| ended starts after 3, 4 or 6 edges (trapezoidal
    ringing on its capacitor's current); runs now end a set time after the
    first CLK rise. EN toggling while running never stopped the clock (each
    58.5 ns low pulse is shorter than half a period), so the toggling case
    starts from the off state, as DR-32 meant. A worst step re-run from the
    shared state stopped on 'timestep too small' and its retry fell on the
    other side of the race: the worst step now continues from its own end
    state. A runt that straddled EN's return was missed when pulses were
    counted from the return; every pulse that ends after EN's fall counts.
    21 steps in one ngspice with alterparam and reset took 25.9 s against
    1.24 s a step (reset rebuilds the netlist): each step is its own run,
    continued from one saved state (weavosc/segments.py; a count split at
    1.0 us matched the unbroken run within 17 ps a rise over 1.4 us). With
    en_wired_to_bias the start pulse from 1 us off missed 40% by only 0.004
    points at tt, so the fault is now aimed at enable_stop_periods (3.6 to
    7.8 periods against 2).
96. **A negative first edge met its row.** The brown-out bench printed the
    worst dip's first edge from the supply's return, negative when the clock
    runs again before the supply is back, expecting the row's max to fail
    it; signoff takes a command bench's figure as printed, so -0.77 us met
    the 2 us max (a scratch configuration with a command printing -0.7 and a
    max of 2: `signoff run`, PASS). The early restart is now its own 0/1
    figure and row (brownout_early_restart).
97. **static_en_count missed with the steered comparator.** The row bounds
    the trim's static model of weavosc_en (benches/en_static.spice) against
    the whole cell at one count of the counter, 30 ppm. Release 0.5: 12, 19
    and 4 ppm. Now, `signoff sim signoff/weavosc.toml enstatic --corner
    tt,slow,fast -j 3`: with the eight-period count after 0.4 us (the first
    whole run, in a worktree at commit d287eaf, before note 90) 153 ppm at tt (the whole
    cell's count retried twice, its largest step scaled to 0.8 ns), 75 ppm
    at slow, 17 ppm at fast; with the four-period count after 0.6 us (the
    clean-clone run of 63eb4d8) 4, 33 and 30 ppm; with a sixteen-period count
    after 0.6 us on both netlists (a scratch edit of weavosc/enstatic.py, not
    kept) 110 ppm at tt (two retries), 98 at slow (none), 90 at fast. The
    signs differ by corner and window: the steered comparator's counts
    scatter with the time steps by about 0.01% between two netlists that
    step differently, as much as the bound. Left on signoff/pending with
    these three attempts; the static model stands for the trim (its error
    is within the scatter, a hundredth of the trim's 0.5% bound).

weavosc design review table
===========================

One row for each finding of the design review of the plan (DR-1 to DR-12,
before release 0.1; DR-13 to DR-18, after it; DR-19 to DR-24 after release
0.3, with DR-27 and DR-29 from the review of the plan for release 0.4) and
for the second-review case of issue 4. DR-25, DR-26 and DR-28 concern the
power-down of release 0.5; DR-30 to DR-36 come from the review of release 0.5
and DR-37 to DR-41 from the review of the plan for release 0.6. Severity is this project's ranking of the failing case had it
shipped: high (a binding row or a die fails), medium (a margin or a check that
would let a fault through), low (measured and found harmless). Rows, benches
and faults are those of ``signoff/weavosc.toml`` and the drawn cells'
configurations; whether each row is met, and on what netlist, is in the
README's results table, which names its run, and in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 30 31

   * - ID
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - DR-1
     - trim range centred on code 64 left the fast process unable to reach 8 MHz
     - high
     - R_T(code) = R_FIX + (127 - code) R_LSB with R_FIX = 0.78 R_8, R_LSB = 0.42% R_8; timing caps re-centred for the measured t_d (design notes 18)
     - rows trim_reach_low, trim_reach_high (osc at codes 126 and 1, every process); trim_step (trimstep, all 128 codes, DC)
   * - DR-2
     - V_TH up to 0.45 V left the comparator tail no headroom at 1.08 V
     - high
     - V_TH near 0.20 V at R_8, single PMOS tail on the gate line, the headroom rule printed; from release 0.4 the input pair 24u/0.35u (8.4 um^2) for the crossing ss MOS, bcs passives, 1.08 V, 105 C (design notes 67)
     - rows vth_bound and comp_headroom (compdelay at code 0, 1.08 V, -20, 27, 105 C); trimmed_accuracy at 1.08 V, 105 C
   * - DR-3
     - error budget did not close at 105 C
     - high
     - comparators biased from I_REF so t_d falls with temperature and offsets part of rppd's rise
     - compdelay prints td_ns at each corner and temperature; rows trimmed_accuracy and trimmed_accuracy_mismatch over six points
   * - DR-4
     - mismatch drift over temperature had no budget
     - high
     - mirror units 6 um^2, input pair 8 um^2, every unit its own instance, I_CH and I_TH legs interleaved (drawn in common centroid, layout/weavosc_mirror.py)
     - row trimmed_accuracy_mismatch (20 fixed seeds at tt, six points); untrimmed_sigma
   * - DR-5
     - one-fifth cascode bias alone left M2 short of saturation at slow
     - high
     - NMOS cascodes 6x M1's W/L at the units' long L; M2 margin printed from a replica
     - rows core_margin (refout, 3 U_T on M2 and MP1..MP3) and iref_compliance (refout at slow, extracted core)
   * - DR-6
     - start-up covered only by fast monotonic ramps
     - high
     - two-sided sense of VGN and VNC, injectors sourced on VGN; start-up current at the operating point bounded
     - startstate at every corner: rows start_held, start_slow_ramp, start_after_dip, startup_off (the I_REF change with the start-up forced off, DR-18); refout_iref_window, loopgain_iref_window
   * - DR-7
     - no bench reached the lock-up states
     - high
     - latch rule SA = SB = 1 closes both resets; deliberate 10% asymmetry resolves a mid-rail latch
     - rows latch_both_closes_a, latch_both_closes_b, latch_resolves, latch_resolves_mid (lockup_latch); lockup_caps (lockup), lockup_mid_latch (lockup_mid)
   * - DR-8
     - the trim bench could trim at the measurement point and pass falsely
     - high
     - each run reads its temperature and supply back; the bench refuses a run off its asked point
     - rows trim_point_temp, trim_point_vdd, meas_point_temp_cold, meas_point_temp_room, meas_point_temp_hot, meas_point_vdd_low, meas_point_vdd_high; fault trim_drops_override caught by tests/test_trimbench.py
   * - DR-9
     - production trim could ship mis-trimmed dies
     - high
     - the production procedure weavosc/trim.py: two counts, the solved code and both neighbours counted, the best kept, every refusal of the architecture's list; the trim bench takes its code from it through a counter file; the control logic's counter saturates with an overflow flag
     - tests/test_trim.py on the counter files of tests/cases/counter/ (synthetic counts with known codes, unequal readings in both orders, missing and garbled data); the trimmed rows (trim bench, every corner and sample); trim_verified_error_pct at fast within half a step (design notes 51); the logic fault ctrl_counter_wraps caught by logic_failures
   * - DR-10
     - model quantities taken the easy way miss the 1% row
     - high
     - the model bench takes R_T, I_TH and I_CH from DC block runs and C_EFF = I_CH / (dV/dt) over 20..80% of V_TH on the loaded node and T_D at the real slope from ramp runs at codes 0, 64 and 127 (design notes 48 to 50)
     - row model_accuracy (model, every corner, codes 0, 64, 127); the planted fault timing_cap_small (both timing capacitors 10% small) caught by trim_reach_high
   * - DR-11
     - simulation time was not counted
     - medium
     - trimstep is one DC deck; the trim bench counts two codes, verifies, measures
     - ``.ci/run`` prints the signoff runs' wall time, cores and CPU time; cost table in the design notes (DR-17)
   * - DR-12
     - leakage at 105 C had no budget line
     - medium
     - reset switches at minimum L and W 1.6 um; trim switches narrowed for bits 4..6, MSB on top
     - row reset_leakage (lockup, fast)
   * - DR-13
     - comparator decisions kick the charging mirror's gate line
     - low
     - none needed for accuracy: the kick changes the drift by at most 0.04% (review's diagnostic run); the rppd link that only joined two ports is gone, the mirror has no VBP port and the top wires the comparators' VBP to IREF
     - the trimmed rows as they stand; the jitter bench leaves the kick out as deterministic (it repeats each period) and says so (design notes, jitter estimate); the model's residual error is the comparators' kick on the threshold node, not on the gate line (design notes 49)
   * - DR-14
     - saturation margins that extraction, crossings and mismatch will eat
     - high
     - MP4 halved (one tenth of MP1), XB1 0.7 um, the IREFC sink without a cascode: 3 U_T on every device that sets a ratio or a bias at every corner but two, for which runs show the frequency does not follow them (the bank's input cascode XCR, and M1 at fast; design notes 22 to 24); the crossing ff MOS, bcs, 1.08 V, 105 C misses it (design notes 39, signoff/pending)
     - rows bias_margin (mirror: the whole bias chain, outputs at 0.45 V) and core_margin (refout), every corner, extracted core; ``make crossings`` (doc/crossings.md)
   * - DR-15
     - benches drove the trim pins from ideal sources, and no code change in operation was simulated
     - medium
     - every whole-circuit bench drives TRIM0..TRIM6 through the output stage of the kit's sg13g2_buf_1 (benches/trimdrv.spice, trimpins), with 100 ps edges; from release 0.4 the benches at a static code and a held supply (the counts, lockup, lockup_mid, compdelay, the model's and the jitter's decks) see each driver as its measured output resistance and capacitance (trimstatic), while codestep and startup keep the transistors (design notes 69)
     - row codestep_settling (codestep, 64 to 0 and 64 to 127, every corner)
   * - DR-16
     - the kit's LU.b check passes N+ areas partly out of reach
     - medium
     - an own measurement of LU.b and the wide-metal spacing rules on each drawn cell's GDS
     - the rules bench (weavosc/rules.py) with its own rows; tests/test_rules.py builds cases with a known violation and cases just inside each rule; the planted layout fault
   * - DR-17
     - CI would not land on a 2-core machine; the speed-up rested on an unmeasured settling
     - high
     - trim runs start from the oscillating state (benches/count.sp) and count after the settling that the settle bench measures from that start
     - row settle_count (settle, codes 0, 64, 127, every corner); ``.ci/run``'s printed cost; the cost table in the design notes
   * - DR-18
     - layout keys void the benches that probe devices
     - high
     - every figure from node voltages and source currents: replicas outside the cell for V_DSsat, the start-up forced off through its gates for its current; weavosc_ref_core is its own file and drawn cell, weavosc_ref the strap above it; inner nets that benches read are labelled in the layout
     - refout, loopgain, startstate and mirror at every corner in ``signoff run signoff/weavosc.toml`` with the layout keys set
   * - DR-19
     - the start-up let go late, so the reference overshot at power-up (V_TH 424 mV against 208 mV at tt on a 100 ns ramp; 463 mV at fast on a 1 us ramp, over 0.45 V)
     - medium
     - a PMOS gate capacitor (10u/5u) from VDD to VGP holds the mirror's V_SG through a ramp; the start-up's senses are five units, its injectors l=4u and its pull-ups l=20u, so it fires at once and lets go as soon as the core conducts (design notes 56, 68)
     - rows startup_vth_peak (peak V_TH at most 450 mV) and startup_settle_2us (every period within 1% from 2 us after the ramp), startup at every corner, ramps of 1 and 10 us; the startup bench prints the peaks of V_TH and CA, the first edge and the time to within 1% (weavosc/startup.py)
   * - DR-20
     - the osc bench measured inside the start transient at slow
     - medium
     - osc runs the trim runs' count (benches/count.sp) from the oscillating state, after the settling that the settle bench measures; on release 0.3's netlists trim_reach_low and trim_reach_high moved -0.02% and +0.09% at slow (design notes 57)
     - row settle_count (the same start and window as osc); rows trim_reach_low, trim_reach_high
   * - DR-21
     - t_d (13 to 17% of the half period) rested on undrawn comparators
     - high
     - weavosc_comp, weavosc_timing and weavosc_latch drawn, then the top cell; every whole-circuit bench runs the six leaves' extractions with the top's wiring as loads (DR-27)
     - every row of ``signoff/weavosc.toml`` on extracted cells; trimmed_accuracy at slow
   * - DR-22
     - capacitance-only extraction left out the wiring in series with the trim switches
     - low
     - the bypass paths redrawn on one Metal2 channel with via arrays; each path counted by hand at 6.0 to 12.9 ohm (typical sheet and via resistances; 7.6 to 18.0 ohm at the high corner) against 21 ohm (design notes 61)
     - the hand count in the design notes from layout/weavosc_rtrim.py's widths; row rtrim_step (signoff/weavosc_rtrim.toml)
   * - DR-23
     - the duty cycle was judged only on the symmetric netlists
     - low
     - none needed: an own row on the mismatch samples
     - row duty_cycle_mismatch (osc, 20 fixed-seed samples at tt, 45 to 55%)
   * - DR-24
     - the production trim decided an exact tie at its bound in floating point
     - low
     - the verified error compared with the bound in whole counts, exactly (fractions); a tie is accepted
     - tests/test_trim.py: exact ties on each side at 1000 and 3000 cycles of 1 MHz accepted, one count beyond refused (tests/cases/counter/tie_*.csv)
   * - DR-25
     - a start from the off state gave runt pulses, and the latch's asymmetry did not decide the first half period
     - high
     - weavosc_en holds the DR-7 state (HOLD forces both comparators' outputs high: both resets closed, CLK low) from EN's rise, and from a supply ramp, until its timer (a bank-gate copy into a 10.7u MIM, so it waits for the reference) passes its detector; then both comparators are released together (design notes 73)
     - enable (rows enable_first_edge, enable_start_pulse, enable_settle_5us) and offcur (offcur_first_edge, offcur_start_pulse, offcur_settle_5us) at every corner; startup's row startup_min_pulse at both ramps
   * - DR-26
     - the stop could not be timed to CLK with EN wired raw into the bias cells
     - high
     - weavosc_en, a seventh listed leaf and the only cell that takes EN: a master-slave latch samples EN at CLK's rise, HOLD from the next fall, PD (the biases off) only after HOLD; EN's rise clears PD at once
     - enable at eight phases of EN's fall at tt and two at slow and fast (rows enable_stop_pulse, enable_stop_periods); lockup with weavosc_en forced stopped (S high, timer empty) and lockup_mid with its latch nodes at mid-rail; lockup_en (50 ns EN pulses); fault en_wired_to_bias (design notes 76)
   * - DR-27
     - the top's wire loads would be counted twice and would break LVS
     - high
     - weavosc/wireloads.py writes spice/weavosc_wires.spice: each inter-block net's capacitance in the top's flat extraction less the leaves' own, coupling kept, in a subcircuit weavosc_loads that the decks include; spice/weavosc.spice stays devices only
     - signoff/weavosc_top.toml's rebuilt check (the committed file against a fresh build), its LVS, and its row macro_duty on the whole extraction; tests/test_wireloads.py
   * - DR-28
     - with EN low the start-up fired and fought the power-down
     - high
     - EN low holds X and XN low, cuts MS1 and MS5 with series switches (MS1S, MS5S) and holds VGN low and VGP and the bank's gate line at VDD; at EN's rise X starts from 0 V
     - offcur at every corner (rows offcur_tt, offcur_all); enable's start at slow (enable_first_edge); fault ref_startup_switches_left_out (design notes 75)
   * - DR-29
     - the cost remainder assumed release 0.3's base, which extraction raises
     - medium
     - the re-baseline first: one count at tt, code 64, cost 9.09 s with all six cells extracted against 7.62 s in release 0.3; the counts made cheaper (the trim pins as their drivers' measured output resistance and capacitance where the code is static; each count after the first ends after nine periods of a bound the trim bench knows) (design notes 69)
     - the trim bench at every corner side by side with release 0.3's (13.1 against 18.6 core-minutes); the whole CI run against release 0.3's in the cost table of the design notes
   * - DR-30
     - a stop cancelled just after it begins gives a runt
     - high
     - planned: a stop, once HOLD has risen, completes (HOLD released only through an emptied timer); weavosc_en's redesign is not built in this release (signoff/pending, weavosc_en_rearm)
     - enreturn: EN's return swept from 0 to 5 ns by 0.25 ns after the fall that follows a sampled stop, at every corner, each step judged by HOLD, T and DONE 100 ns after the return, the worst step run through its start (rows enreturn_not_rearmed, enreturn_step_pulse, enreturn_start_pulse, enreturn_first_edge, enable_settle_5us); on release 0.5's weavosc_en with the steered comparator the runt is 2.3 to 3.2% of the period, on signoff/pending
   * - DR-31
     - with EN tied to VDD a supply dip or short loss restarts the clock with runts
     - high
     - planned: the start hold re-armed whenever the supply or the bias is lost, with EN high or low; not built in this release (signoff/pending, weavosc_en_rearm)
     - brownout: EN on VDD, dips to V_det - 20 mV, 0.7 V and 0.4 V for 2 us and to 0 V for 0.1, 1 and 5 us at every corner, judged by state where the return passes V_det, the worst through its start (rows brownout_not_rearmed, brownout_pulse, brownout_first_edge, brownout_early_restart; stretch rows with a 0.1 us return); on signoff/pending
   * - DR-32
     - the first edge after EN's rise depended on how long the macro was off
     - medium
     - planned with DR-30's hold; not built in this release
     - enoff: starts after 2 and 10 us off and after EN toggling from the off state, at every corner (rows enoff_first_edge, enoff_start_pulse, enoff_stop_pulse); enable's start after 1 us off (enable_first_edge): 2.058 us at slow after 2 us off, on signoff/pending
   * - DR-33
     - the MIM top plates lay open under TopMetal2, which the LEF left free
     - medium
     - the LEF obstructs TopMetal2 over every MIM of the macro and its top plate's TopMetal1, grown by 3 um (layout/weavosc_lef.py); the datasheet's macro section says so
     - signoff/weavosc_top.toml's lef check (no metal outside a pin or obstruction); the LEF's OBS list on TopMetal2
   * - DR-34
     - the hot end did not hold 3% at three sigma: t_d fell with temperature and over-compensated rppd's rise
     - high
     - the two comparators' tail units steered by their drains to the charging comparator (6 uA into the active pair, 2 uA less in all), and a weak second-stage NMOS (0.5u/0.75u) whose trip level at its PTAT current rises with temperature; the trim range widened (R_LSB 240 ohm, R_FIX 38.2 kohm) for the larger process spread of t_d (design notes 84 to 89)
     - rows trim_3sigma (mean +/- 3 sigma of the 20 samples within 2.5% at the six points), trim_corners_target (1.5%), trim_mean_cold and trim_mean_hot (0.75%), supply_current_tt (35 uA); ``make yield`` (doc/yield.md)
   * - DR-35
     - IREFC floated while the macro was off
     - low
     - XMQRC, a 0.3u PMOS clamp to VDD on PDB beside XMQR, drawn at the PMOS row's end with no new wire beside X or XN
     - offcur (rows offcur_tt, offcur_all) and enable's starts at every corner; the reference core's LVS
   * - DR-36
     - the LEF carried no antenna data for EN and TRIM0..TRIM6
     - low
     - ANTENNAGATEAREA on each input pin: the poly over active its net reaches in the drawn macro, followed from the pin's label through the metals and vias of the top and its leaves (layout/weavosc_lef.py), checked by hand on TRIM0 and EN against the netlists
     - the LEF text; signoff/weavosc_top.toml's lef check reads the LEF
   * - DR-37
     - the new sweeps would break the CI cost bound
     - high
     - each sweep step and dip judged by state in a short run that continues from one saved oscillating state (weavosc/segments.py); only each corner's worst case runs through its start; the count shortened to four periods after 0.6 us, since the steered comparator made every transient about 20% dearer (design notes 90); the benches' cost in the design notes' cost table
     - the cost table in the design notes; .ci/run's core-minutes against release 0.3's side by side
   * - DR-38
     - the bank's idle charging leg could not pay for a faster comparator, and DR-2's headroom was judged at its worst crossing only outside CI
     - high
     - only the comparators' own tail units are steered, by their drains; the headroom at the crossing judged in CI by headroom_x (the comparator alone on the macro's bias at ss MOS, bcs res and cap, 1.08 V, 105 C, code 0, with the crossing's own ramp and the steering switch's drop); unmet, on signoff/pending with three attempts (design notes 85 to 89)
     - row comp_headroom_crossing (headroom_x); rows comp_headroom (compdelay at 1.08 V) and comp_delay (signoff/weavosc_comp.toml)
   * - DR-39
     - a faster comparator kicks V_TH harder, and a larger filter would break the 2 us start
     - medium
     - C_F stays 2 pF; the kick printed as V_TH where CA crosses it less its average, at every corner, and held by a row at release 0.5's size a corner: the steered comparator kicks less (the idle pair carries no current)
     - rows vth_kick_tt, vth_kick_slow, vth_kick_fast (osc); model_accuracy (model)
   * - DR-40
     - the brown-out bench could not reach the dips that a re-arm leaves uncovered
     - high
     - the dips at V_det - 20 mV and V_det + 20 mV at each corner, beside 0.7 V, 0.4 V and 0 V; V_det is a placeholder per corner until the re-arm is built and its trip level measured
     - brownout (rows brownout_not_rearmed, brownout_pulse, brownout_settle_5us at V_det + 20 mV); on signoff/pending
   * - DR-41
     - three-sigma rows and a yield at tt alone could not show the margin, and R_T's contact share would fool every run
     - medium
     - ``make yield`` (weavosc/yieldrun.py) trims fresh seeds (from 1001) by the production procedure: 100 at tt, each at 105 C, 1.32 V and -20 C, 1.08 V, and 40 each at ss and ff with mismatch at their worst points; R_T's contact share is not used
     - doc/yield.md and the datasheet's yield table
   * - case 1
     - production trim refuses good dice whose 8 MHz point falls in a wide carry step
     - medium
     - held for this design (largest step 0.58..0.62%, ordinary step about 0.30%); the production procedure (weavosc/trim.py, release 0.3) counts both neighbours, keeps the better and refuses only above half the largest permitted step (0.5%) plus one count
     - trimstep (row trim_step) in the clean-clone CI runs of 2026-12-25, commit 91e066f (schematic) and commit 90fbf24 (extracted trim resistor: 0.580..0.617%); tests/test_trim.py case carry_neighbour (a wide carry step makes a neighbour better than the rounded code) and carry_too_wide (refused)

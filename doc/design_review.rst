weavosc design review table
===========================

One row for each finding of the design review of the plan (DR-1 to DR-12,
before release 0.1; DR-13 to DR-18, after it) and for the second-review case
of issue 4. Severity is this project's ranking of the failing case had it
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
     - V_TH near 0.20 V at R_8, single PMOS tail on the gate line, the headroom rule printed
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
     - every whole-circuit bench drives TRIM0..TRIM6 through the output stage of the kit's sg13g2_buf_1 (benches/trimdrv.spice), with 100 ps edges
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
   * - case 1
     - production trim refuses good dice whose 8 MHz point falls in a wide carry step
     - medium
     - held for this design (largest step 0.58..0.62%, ordinary step about 0.30%); the production procedure (weavosc/trim.py, release 0.3) counts both neighbours, keeps the better and refuses only above half the largest permitted step (0.5%) plus one count
     - trimstep (row trim_step) in the clean-clone CI runs of 2026-12-25, commit 91e066f (schematic) and commit 90fbf24 (extracted trim resistor: 0.580..0.617%); tests/test_trim.py case carry_neighbour (a wide carry step makes a neighbour better than the rounded code) and carry_too_wide (refused)

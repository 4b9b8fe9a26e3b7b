# weavosc review table

One line for each finding of the design review of the plan (the weavosc design
review, DR-1 to DR-12) and each case of the second review of the plan (issue 4),
with the run or test that covers it and its status. "Covered here" means the
run exists and is judged by `signoff run signoff/weavosc.toml` (rows named
below, in `signoff/weavosc.limits.toml` or the project's own rows in
`signoff/weavosc.toml`); whether each row is met is in the README's results
table and `signoff/pending`, which name the run.

| ID | finding, in short | run or test that covers it | status |
|---|---|---|---|
| DR-1 | trim range off-centre for the fast process | osc at codes 126 and 1 at every process (rows trim_reach_low, trim_reach_high); trimstep, a DC deck over all 128 codes (trim_step) | covered here; R_FIX and R_LSB as in the plan (weavosc_rtrim) |
| DR-2 | V_TH and comparator headroom at 1.08 V | compdelay on the macro's own bias chain at code 0 (the highest V_TH) and 1.08 V at -20, 27, 105 C: rows vth_bound (<= 450 mV) and comp_headroom (>= 0); trimmed_accuracy at 1.08 V, 105 C | covered here |
| DR-3 | frequency-error budget at 105 C; t_d to fall with temperature | compdelay prints td_ns at -20, 27, 105 C at each corner, biased from the real reference; trimmed_accuracy over its six points | covered here (measured t_d is about 8..11 ns, not the planned 4..6 ns: see design notes) |
| DR-4 | mismatch drift over temperature | trimmed_accuracy_mismatch: 20 fixed seeds at tt, each trimmed at its own 27 C, 1.2 V, over six points | covered here; mirror units 6 um^2, input pair 8 um^2, every unit its own instance |
| DR-5 | one-fifth cascode bias alone does not saturate M2 | refout prints m1/m2/sink margins (V_DS - V_DSsat from the model's vdss); iref_compliance at slow | covered here on the schematic; the extracted run waits for the layout (release 0.2) |
| DR-6 | start-up covered only by fast ramps | startstate (zero-current state at held supply, 1 ms ramp, dip to 0.4 V for 2 us, start-up current at the operating point): rows start_held, start_slow_ramp, start_after_dip, startup_off; refout and loopgain print iref_ua with window rows | covered here |
| DR-7 | no bench reached the lock-up states | lockup_latch (latch alone, SA = SB = 1; release; mid-rail): rows latch_both_closes_a/b, latch_resolves, latch_resolves_mid; lockup (macro from both caps at VDD) and lockup_mid (from a mid-rail latch): rows lockup_caps, lockup_mid_latch | covered here |
| DR-8 | the trim bench could trim at the measurement point | the trim bench reads temperature (B-source of temper) and supply from every run, prints trim_temp_c, trim_vdd_v, meas_temp_c, meas_vdd_v with own rows, exits non-zero on a mismatch; planted fault tests/faults/trim_drops_override.patch (a [[fault]] of signoff/weavosc.toml) must make tests/test_trimbench.py fail; under it a signoff run of the trim bench refuses every point (it reads -20 C where it asked 27 C and exits non-zero, which signoff counts as an error, not a failing row) | covered here |
| DR-9 | production trim could ship mis-trimmed dies | the production trim procedure and its pytest cases | not built: release 0.3 (pending row trim_procedure). The trim bench's own search (two counts, solve, verify, one step toward 8 MHz) is tested in tests/test_trimline.py |
| DR-10 | model quantities taken the easy way miss 1% | the model bench (C_eff from dV/dt on the loaded node, t_d at the real slope) | not built: release 0.3 (pending rows model, weavosc:spec:model_accuracy) |
| DR-11 | simulation time not counted | trimstep is one DC deck; the trim bench uses two counts + verify (+ one neighbour when needed) + measure; `make test` prints the signoff run's wall time in CI | covered here |
| DR-12 | leakage at 105 C had no line | lockup prints the reset switch's off current at 0.45 V (row reset_leakage, <= 0.1% of I_CH); weavosc_rtrim's switch leakage at ff, 105 C noted in its header | covered here |

## Second review of the plan (issue 4)

| case | finding, in short | status |
|---|---|---|
| 1 | production trim refuses good dice whose 8 MHz point falls in a wide carry step | held for the plan and for this design: trimstep in the clean-clone CI run of 2026-12-25 (commit 91e066f) gives a largest step of 0.58% (fast), 0.59% (tt) and 0.61% (slow) against an ordinary step of about 0.30%, so a die in mid-gap is about 0.3% off at its best code, above "half an ordinary step plus resolution". The trim bench already tries the neighbour toward 8 MHz when the verified code misses by more than half a step and keeps the better. The production procedure (release 0.3) is not built; its rule is on the pending list (trim_procedure): try both neighbours, keep the better, refuse only above half the largest permitted step (0.5%) plus the counter's resolution, with the residual allowance raised to match |

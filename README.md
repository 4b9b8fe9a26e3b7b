# weavosc

weavosc is a trimmed 8 MHz relaxation-oscillator hard macro for IHP SG13G2: an
always-on boot and fallback clock for a processor or accelerator die, meant to
hold within 3% after one production trim, on the 1.2 V core supply (1.08 to
1.32 V) from -20 to 105 C. Two cap_cmim timing capacitors are charged in turn
by a copy of a reference current until they reach a threshold made by another
copy in a trimmed rppd resistor, so the frequency goes as 1/RC and the
reference current cancels. The reference is a wide-swing cascode
beta-multiplier (K = 4) with its start-up; two two-stage comparators and a
static CMOS SR latch close the loop. A 7-bit binary trim code on pins sets the
threshold resistor (higher code, higher frequency; code 64 at reset). All
circuits are hand-written ngspice netlists on sg13_lv MOS, rppd and cap_cmim.

Status: release 0.1 (the whole oscillator as first-cut transistors, at
schematic level). Corners, mismatch and layout are release 0.2; the
real-number model, the production trim procedure, the control logic and the
datasheet are release 0.3. What is not met or not built is listed, with its
reason and best figure, in `signoff/pending`.

## Block diagram

```
 VDD ──┬──────────────┬────────────────────────────────────────────┐
       │ weavosc_ref  │ IREF, IREFC   weavosc_mirror                │
       │ beta mult.   ├─────────────► PMOS wide-swing cascode bank  │
       │ K=4, start-up│ (sinks)         ICHA ──► CA ─┐  VBP ─► comparator tails
       └──────────────┘                 ICHB ──► CB ─┼──┐
                                        ITH  ──► VTH ┼──┼────────────┐
  weavosc_timing: CA, CB to VSS (cap_cmim),   weavosc_comp A: INP=CA, INN=VTH ─► SA ┐
  NMOS resets gated by RSTA, RSTB             weavosc_comp B: INP=CB, INN=VTH ─► SB ┤
                                                                                    ▼
  weavosc_rtrim: VTH ── rppd segments (binary, bypassed by NMOS) ── VSS   weavosc_latch ─► CLK
                 gates from TRIM[6:0]                                    RSTA, RSTB ◄─┘
```

Macro pins: VDD, VSS; TRIM0..TRIM6 (static CMOS trim code); CLK (rail to rail,
up to 50 fF). Each block is one file under `spice/`; the top
`spice/weavosc.spice` holds instances only.

![CLK and the two capacitor ramps at tt](docs/plots/osc_tt.png)

## Results

<!-- results -->
<!-- /results -->

## The two commands

    make sim     # the main job: the macro at tt, code 64: frequency, duty cycle,
                 # supply current, and docs/plots/osc_tt.png
    make test    # pytest, then the whole sign-off run (signoff run
                 # signoff/weavosc.toml) with its wall time, then signoff/pending

`bash .ci/run` installs what the project uses and runs `make test`.

## Tools it needs

- `signoff`, the project's sign-off command (`signoff help`). It simulates
  every bench at every corner and judges each row of the specification; its
  last line is the verdict. Only a last line of **SIGNOFF PASS** is signed
  off. SIGNOFF OPEN means that everything that failed is on
  `signoff/pending`.
- ngspice (45) and the IHP SG13G2 kit under `$PDK_ROOT` (sg13_lv MOS, rppd,
  cap_cmim models); signoff loads the models.
- Python 3 with numpy, scipy, matplotlib and pytest (`requirements.txt`), and
  GNU make.

## Where things are

| path | what |
|---|---|
| `spice/` | the six leaf blocks and the top |
| `benches/` | ngspice decks, one per bench |
| `weavosc/` | Python: figure reading, the trim bench (`python3 -m weavosc.trimbench`), plots |
| `signoff/` | `weavosc.toml` (benches, own rows, faults), the locked `weavosc.limits.toml`, `pending` |
| `tests/` | pytest; `tests/cases/` own inputs, `tests/faults/` planted faults |
| `docs/` | design notes, the review table, plots |

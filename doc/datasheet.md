# weavosc datasheet

Trimmed 8 MHz relaxation oscillator, hard macro for IHP SG13G2, release 0.3.

weavosc is an always-on boot and fallback clock for a processor or
accelerator die. It runs from the 1.2 V core supply and holds 8 MHz within
3% from -20 to 105 C and 1.08 to 1.32 V after one production trim at 27 C and
1.2 V. A 7-bit trim code on pins sets the frequency; the companion control
logic `weavosc_ctrl` counts the clock against a reference so that a tester
can pick the code. A real-number SystemVerilog model stands in for the macro
in digital simulation.

Every figure on this page comes from a named run. Three kinds of source
appear, marked in the tables:

- **E**: transistors, with the drawn core (reference core, mirror bank, trim
  resistor) as its extracted netlist (capacitance only);
- **E+S**: as E, with the comparators, timing capacitors and latch still as
  schematics with wire-load estimates (these blocks are not drawn yet);
- **M**: the real-number model; **N**: an estimate from .noise, not a
  transient measurement.

## How it works

Two timing capacitors are charged in turn by a copy I_CH of a reference
current. A comparator ends each ramp when its capacitor reaches the threshold
V_TH = I_TH * R_T(code), made by a second copy I_TH in a trimmed rppd
resistor. An SR latch then resets that capacitor, releases the other and
toggles CLK. Each half period is

    t_half = C_EFF * R_T(code) * I_TH / I_CH + T_D,    f = 1 / (2 * t_half)

I_CH and I_TH are copies of one reference current by integer ratios, so the
reference current cancels and the frequency goes as 1/(R_T C). C_EFF is the
timing capacitor with its node's loading; T_D is the comparator, latch and
reset delay. The reference is a wide-swing cascode beta multiplier (K = 4)
with a start-up circuit that is off at the operating point. The trim code
bypasses binary segments of R_T: R_T(code) = R_FIX + (127 - code) * R_LSB, so
the half period is linear in the code and two counts fix the trim.

```
 VDD ──┬──────────────┬────────────────────────────────────────────┐
       │ weavosc_ref  │ IREF, IREFC   weavosc_mirror                │
       │ beta mult.   ├─────────────► PMOS wide-swing cascode bank  │
       │ K=4, start-up│ (sinks)         ICHA ──► CA ─┐  IREF ─► comparator VBP
       └──────────────┘                 ICHB ──► CB ─┼──┐
                                        ITH  ──► VTH ┼──┼────────────┐
  weavosc_timing: CA, CB to VSS (cap_cmim),   weavosc_comp A: INP=CA, INN=VTH ─► SA ┐
  NMOS resets gated by RSTA, RSTB             weavosc_comp B: INP=CB, INN=VTH ─► SB ┤
                                                                                    ▼
  weavosc_rtrim: VTH ── rppd segments (binary, bypassed by NMOS) ── VSS   weavosc_latch ─► CLK
                 gates from TRIM[6:0], 2 pF filter on VTH                RSTA, RSTB ◄─┘
```

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | core supply, 1.08 to 1.32 V |
| VSS | supply | ground |
| TRIM0..TRIM6 | input | trim code, static CMOS levels; TRIM6 is the MSB; a higher code gives a higher frequency; 64 is the reset code |
| CLK | output | clock, rail to rail, 45 to 55% duty cycle, up to 50 fF of load |

The macro is always on; it has no enable and no power-down.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| junction temperature | -20 | 27 | 105 | C |
| load on CLK | | | 50 | fF |
| trim code | 0 | 64 at reset | 127 | |
| trim pin drive | a standard cell output (the benches use the kit's sg13g2_buf_1 output stage) | | | |

## Electrical characteristics

Min and max are over the three process corners (tt: typical, 1.2 V, 27 C;
slow: ss MOS with high R and C, 1.08 V, -20 C; fast: ff MOS with low R and C,
1.32 V, 105 C), and over the fixed-seed mismatch samples where the conditions
say so; typ is the tt corner where one tt value stands. After one trim, each
corner and each sample is trimmed at its own 27 C and 1.2 V by the production
procedure below, then measured over the full supply and temperature range.

<!-- characteristics -->
<!-- /characteristics -->

The supply current is the oscillating average over whole periods with 50 fF
on CLK. The trim range leaves one code to spare at each end: every process
reaches 8 MHz between codes 1 and 126. Two rows of the specification are not
met in CI configurations and are listed, with their best figures, in
`signoff/pending` (crossing corners outside the three corners above).

![frequency after trim against temperature](plots/trimmed_vs_temp.png)

## Frequency against code and supply

The frequency against trim code at each corner, and against supply at the
typical trim code, come from the real-number model with its parameters from
the corner's block runs (`make model-records`, doc/model_records.md); the
crosses are the transistor counts at codes 0, 64 and 127 of the same runs.

![frequency against trim code](plots/model_freq_vs_code.png)

![frequency against supply](plots/model_freq_vs_supply.png)

## Start-up

The clock starts from a supply ramp with no reset or enable: the reference's
start-up circuit injects current until the core conducts and then turns off.
The plot shows each period's frequency from a 10 us ramp at each corner, code
64; the row "clock error 5 us after a supply ramp" above bounds it for 1 us
and 10 us ramps. The clock is usable for counting after the control logic's
clock-ready flag (64 CLK cycles after reset).

![start-up from a supply ramp](plots/startup.png)

## Production trim

Trim once per die at 27 C and 1.2 V with the control logic's frequency
counter and `python3 -m weavosc.trim` (weavosc/trim.py):

1. Reset the control logic and wait for `clk_ready`.
2. Apply code 40, count: drive `n_ref` (for example 4096 cycles of a 1 MHz
   reference: 32768 counts at 8 MHz, 30.5 ppm a count, 65535 at 16 MHz), raise
   `start`, wait for `done`, read `count` and `overflow`. Do the same at code
   104. Write each reading as a line of the counter file:

       code,count,window,ref_hz,overflow
       40,31398,4096,1000000,0
       104,34876,4096,1000000,0

3. Run `python3 -m weavosc.trim FILE`. It fits the half period, which is
   linear in the code, through the two readings, solves it for 8 MHz and
   prints the codes to count next, the solved code and both its neighbours
   (`next = 72 73 74`, exit code 3).
4. Count those codes, add the readings to the file and run it again. It keeps
   the code nearest 8 MHz and prints `code = N` with its verified error
   (exit code 0). Program N into the die's trim store.

The command refuses, with exit code 1, its reason on stderr and no code:
a missing, non-integer, negative or saturated count (65535 or the overflow
flag); a frequency outside the plausible 4 to 16 MHz; two readings of one
code more than one count apart; a code outside 0..127; a file with mixed
windows or reference frequencies or a garbled line; and a verified error
above 0.5% (half the largest permitted step) plus the counter's resolution.
A refused die is not trimmed. The trim bench of the sign-off runs this
procedure on the counts it simulates, so the rows "frequency after one trim"
above judge the procedure that ships.

## Control logic weavosc_ctrl

rtl/weavosc_ctrl.sv, synthesisable SystemVerilog, clocked by CLK and by a
reference clock, with an asynchronous active-low reset released through two
flops in each domain.

| port | direction | description |
|---|---|---|
| clk | input | the macro's CLK |
| rst_n | input | asynchronous reset, active low |
| ref_clk | input | tester or SoC reference clock |
| start | input | ref_clk domain: a rising level starts one count; ignored during a count |
| n_ref[15:0] | input | window in ref_clk cycles (0 gives done with a count of 0) |
| clk_ready | output | high from the 64th CLK rising edge after rst_n rises |
| count[15:0] | output | CLK rising edges in the window, saturating at 65535 |
| overflow | output | the count saturated |
| done | output | count and overflow are valid; cleared by the next start |

The window crosses to the CLK domain as one level through two flops, and the
count crosses back only after the CLK side has stopped, so the count is the
number of CLK edges in a window of n_ref / f_ref to one count. With no CLK,
done stays low, which the trim procedure refuses as a missing count. The
logic is placed and routed alone through the kit's OpenROAD flow
(`make flow`); its layout is below.

## Integration

- **Supply.** Connect VDD to the always-on core supply. Supply current is at
  most 100 uA at typical (the table gives each corner).
- **Trim pins.** Drive TRIM0..TRIM6 from static logic (fuses or a trim
  register) at the core supply. A code changed while the clock runs takes
  effect within 2 us to 1% (the code-change row above). The code-change
  bench judges whole periods from 2 us after the change; what CLK does in the
  first 2 us is not judged.
- **Reset code.** Code 64 runs about 3% slow at typical (the untrimmed row
  above).
- **Load.** CLK drives up to 50 fF; buffer it close to the macro for a larger
  clock tree.
- **Model.** model/weavosc.sv is `weavosc #(parameters) u (.VDD(real),
  .TRIM(logic [6:0]), .CLK(logic))` with `timescale 1ns / 1fs. Its defaults
  are the typical corner; the parameters of a corner are printed by the model
  bench (`model_params.txt` in its run folder). CLK stops low while VDD is
  below 0.9 V or TRIM is unknown; a new code takes effect at the next half
  period. The model's frequency is within 1% of the transistors' at each
  corner (the row "model frequency against transistors" above); it runs
  0.4 to 0.5% fast because it does not model the comparators' kick on the
  threshold node (design notes 49). It models neither jitter nor start-up
  time.
- **Control logic layout.** weavosc_ctrl carries no metal fill: the flow's
  KLayout deck flags its whole-die density and fill rules, which the die
  that places it must meet with its own fill (design notes 54).
- **Not yet drawn.** The comparators, timing capacitors and latch are
  schematics; the macro has no LEF yet. A second, hot trim point and a
  power-down mode are later work.

## Layout

The drawn cells of the core, each a klayout.db script (`make layout`), DRC
and LVS clean in their sign-off configurations, and the control logic after
the OpenROAD flow:

![weavosc_ref_core](plots/layout_weavosc_ref_core.png)
![weavosc_mirror](plots/layout_weavosc_mirror.png)
![weavosc_rtrim](plots/layout_weavosc_rtrim.png)
![weavosc_ctrl](plots/layout_weavosc_ctrl.png)

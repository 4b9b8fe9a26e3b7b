# weavosc_ctrl constraints (architecture, Control logic (release 0.3))
current_design weavosc_ctrl

# clk is the macro's CLK: 8 MHz trimmed, 12.3 MHz at code 127 and the fast
# process (model records), and up to 16 MHz is read as plausible (DR-9). Timed
# at 20 MHz, 25% over 16 MHz, so that a die running fast is still counted; the
# logic uses rising edges only, so the duty cycle does not enter
create_clock -name clk -period 50 [get_ports clk]

# ref_clk is the tester's 1 MHz reference; timed at 20 MHz so that an SoC's
# crystal clock can time the window too, which costs nothing on a 16-bit count
create_clock -name ref_clk -period 50 [get_ports ref_clk]

# the domains meet only through two-flop synchronisers and a count bus that is
# still for a ref_clk period before it is sampled (the RTL's crossing note)
set_clock_groups -asynchronous -group clk -group ref_clk

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the tester drives start and n_ref from ref_clk and reads the results on it;
# 30% of the period outside, down to no delay at all for hold
set ref_in [get_ports {start n_ref[*]}]
set ref_out [get_ports {count[*] overflow done stalled}]
set_input_delay -clock ref_clk -max 15 $ref_in
set_input_delay -clock ref_clk -min 0 $ref_in
set_output_delay -clock ref_clk -max 15 $ref_out
set_output_delay -clock ref_clk -min 0 $ref_out
set_output_delay -clock clk -max 15 [get_ports clk_ready]
set_output_delay -clock clk -min 0 [get_ports clk_ready]

# rst_n asserts asynchronously and is released through two flops in each domain;
# en (the macro's EN) does the same in the clk domain, and in the ref_clk domain it
# sets en_low at once, which two flops clear
set_false_path -from [get_ports rst_n]
set_false_path -from [get_ports en]

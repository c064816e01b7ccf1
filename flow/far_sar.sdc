# ============================================================================
# far_sar.sdc                timing constraints of the search logic
# ============================================================================
current_design far_sar

# ---- clock -------------------------------------------------------------------
set period 1000.0                        ;# ns: 1 MHz search clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- on-chip variation -------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- drivers and loads -------------------------------------------------------
# kit buffers outside, a few DAC and comparator gates with their wire on each output
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]            ;# pF: 10 fF
set_max_transition 1.5 [current_design] ;# ns: the slow Liberty's own limit

# ---- comparator --------------------------------------------------------------
# CMP comes from an SR latch set while CLK is low and read at the next rise; 100 ns after the
# fall covers the strobe gate and the latch's regeneration
set_input_delay -clock clk -clock_fall -max 100.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0   [get_ports cmp]

# ---- outputs -----------------------------------------------------------------
# a trial set at the rise must reach the DACs and the strobe gate 100 ns before the fall
set outs [get_ports {code[*] null_code[*] nulling done sat trim ph cmp_en}]
set_output_delay -clock clk -clock_fall -max 100.0 $outs
set_output_delay -clock clk -clock_fall -min 0.0 $outs

# ---- EN ----------------------------------------------------------------------
# EN is asynchronous to CLK: it resets every flop and gates TRIM and NULLING. Its edges are held to
# a fifth of a period, 200 ns at every reset pin and 100 ns to TRIM and NULLING (their 100 ns output
# delay counts in). No hold or removal check: while the two release flops hold RUN low, every other
# flop keeps its value.
set_max_delay 200.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

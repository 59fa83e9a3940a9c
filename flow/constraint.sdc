# tusfold_encoder: timing constraints for the flow (ns, pF).
# clk is the macro's CLK pin at 40 MS/s: 25 ns, high for the first half. f and c are registered on
# the falling edge, d on the rising edge.
current_design tusfold_encoder

set clk_period 25.0
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation on cells and nets, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads at the macro's edge: the latches' SR outputs and the pins' buffers drive the
# inputs about as a small buffer does; the clock comes from a stronger receiver; d drives the D pins.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {f[*] c[*] en mode rst}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.01 [get_ports {d[*]}]

# f and c: the fine and coarse latches fire on CLKF and CLKC, which follow CLK's rising edge through
# the clock generator. CLKF trails by at most 3 ns and a latch resolves within 2 ns at ss_cold, so
# the outputs settle at most 6 ns after CLK rises, 6.5 ns before the falling edge that samples them.
# Their SR latches hold until the next rising edge: the earliest change is 0.2 ns after it.
# At 10 MS/s the period is 100 ns and CLKF trails by under 9 ns: the 40 MS/s case binds.
set latch_outputs [get_ports {f[*] c[*]}]
set_input_delay -clock clk -max 6.0 $latch_outputs
set_input_delay -clock clk -min 0.2 $latch_outputs

# en (the EN pin) is driven by the system from CLK's rising edge.
set_input_delay -clock clk -max 6.0 [get_ports en]
set_input_delay -clock clk -min 0.2 [get_ports en]

# mode (the MODE pin) moves only in power-down or standby (en = 0), when no register loads through it;
# it is still timed as en is, as if driven from CLK's rising edge, so no path from it goes unchecked.
set_input_delay -clock clk -max 6.0 [get_ports mode]
set_input_delay -clock clk -min 0.2 [get_ports mode]

# rst (the PD pin) is asynchronous to clk and clears every register: its paths keep a bound of
# 5 ns and no hold check. D reads 0 for the first samples after PD falls (4 at MODE = 1, 2 at
# MODE = 0), so a release close to a clock edge moves the end of that hold by at most one sample.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst]
set_false_path -hold -from [get_ports rst]

# d (the D pins) is read by the system on the next rising edge of CLK: half a period is left
# to the wires beyond the macro and the reader's setup; it may change right after the edge.
set_output_delay -clock clk -max 12.5 [get_ports {d[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {d[*]}]

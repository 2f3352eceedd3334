# ---------------------------------------------------------------------------
# constraint.sdc  timing of adc_logic inside the converter
# ---------------------------------------------------------------------------

# ---- Clock ------------------------------------------------------------------

create_clock -name clk -period 125.0 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# 5 % on cell and net delays
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Ports ------------------------------------------------------------------

set flash_inputs   [get_ports {therm[*]}]
set control_inputs [get_ports {req fast rst_n}]
set switch_outputs [get_ports {pd rst_int selp seln s2 i2 cmp d2[*]}]
set word_outputs   [get_ports {code[*] valid busy}]

# drivers and loads, assumed
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The flash latches change only at a fire, which follows a rising edge by at
# least the 2 ns non-overlap gap, and are assumed settled half a cycle later
# (50 ns decision limit plus the phase generator). THERM is taken one edge on.
set_input_delay -clock clk -max 62.5 $flash_inputs
set_input_delay -clock clk -min 2.0  $flash_inputs

# REQ, FAST and the release of RST_N are assumed to come from the
# controller's registers on CLK, which are given half a cycle.
set_input_delay -clock clk -max 62.5 $control_inputs
set_input_delay -clock clk -min 0.0  $control_inputs

# The switch drivers' latch A takes an enable while P2 is high and closes
# after the falling edge, half a cycle past launch. The controller takes
# CODE, VALID and BUSY on the same budget.
set_output_delay -clock clk -max 62.5 $switch_outputs
set_output_delay -clock clk -min 0.0  $switch_outputs
set_output_delay -clock clk -max 62.5 $word_outputs
set_output_delay -clock clk -min 0.0  $word_outputs

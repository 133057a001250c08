# ============================================================================
# constraint.sdc             clock, ports and derates of dulna_cal
# ============================================================================

current_design dulna_cal

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# ORFS reads the period for synthesis from the line "set clk_period".

set clk_period 20.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------
# Every input switches with the 100 ps edges of the system budget. Each
# output drives one kit buffer ahead of an analog switch, 3.6 fF of input,
# and up to 100 um of Metal2, so 20 fF is allowed.

set outputs [all_outputs]

set_input_transition 0.1 [all_inputs]
set_load 0.020 $outputs

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------
# rst_n is asserted at any time but released by a register on clk outside
# the block, so recovery and removal are timed at both edges. The negedge
# registers see the release half a period after it leaves.

set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# ----------------------------------------------------------------------------
# Comparator decision
# ----------------------------------------------------------------------------
# above is launched by strobe, which rises with clk, and is read at the
# falling edge without a synchroniser. The comparator and its output latch
# get 7 ns of that half period. The latch holds its result until the next
# strobe, so the earliest change is taken at the rising edge.

set_input_delay -clock clk -max 7.0 [get_ports above]
set_input_delay -clock clk -min 0.0 [get_ports above]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# Every phase output (det_reset, track, strobe) may change at either clock
# edge, and each analog phase lasts one half period. Output delays of 8 ns
# against both edges hold every output within 2 ns of the edge that
# launched it, so each phase keeps at least 8 ns. done and gain_low change
# at the rising edge only and take the same bounds.

set output_delay 8.0

set_output_delay -clock clk -max $output_delay $outputs
set_output_delay -clock clk -min 0.0 $outputs
set_output_delay -clock clk -clock_fall -max $output_delay -add_delay $outputs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $outputs

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# enable, override_en, gain_low_req and pd reach the sequence only through
# two-flop synchronisers, and override_code only through the override mux.
# Their input delays just give these paths a clock: the hold checks are cut
# and the setup checks are replaced by bounds on the delay.

set static_inputs [get_ports {enable override_en gain_low_req pd override_code[*]}]

set_input_delay -clock clk 0.0 $static_inputs

# No hold check on asynchronous inputs
set_false_path -hold -from $static_inputs

# Synchroniser inputs, bounded to half a period
set_max_delay -ignore_clock_latency 10.0 -from [get_ports {enable override_en gain_low_req pd}]

# The override selects code without the clock, a static setting that also
# holds at a DC operating point, so only 5 ns through the block are kept.
# OpenSTA counts the output delay inside a path delay, so it is added back.
set_max_delay [expr {5.0 + $output_delay}] \
    -from [get_ports {override_en override_code[*]}] -to [get_ports {code[*]}]

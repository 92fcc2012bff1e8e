# ------------------------------------------------------------------
# wr_test_logic.sdc        clocks and ports of the test logic
# ------------------------------------------------------------------

source /opt/signoff/sdc.tcl

current_design wr_test_logic

# ==================================================================
# Clocks
# ==================================================================

create_clock -name ref_clk -period 20.000 [get_ports ref_clk]
create_clock -name tck     -period  5.000 [get_ports tck]

# The prescaler runs from tap 0 through its input buffer and twin, at
# up to 640 MHz. Its clock starts at the twin's output, because tap
# 0's port also feeds a sampling flop as data.
create_clock -name prescale -period 1.5625 [get_pins {front.twin_stage\[0\].twin/X}]

# ripple divider, each stage a clock of its own
create_generated_clock -name half -divide_by 2 \
    -source [get_pins {front.twin_stage\[0\].twin/X}] [get_pins {front.half_stage/Q}]
create_generated_clock -name div4 -divide_by 4 \
    -source [get_pins {front.twin_stage\[0\].twin/X}] [get_pins {front.div4_driver/X}]

# The ring is free-running against REF_CLK and the tester's TCK. Every
# crossing between the three is synchronised in the controller, or
# static for several cycles before a synchronised flag reads it.
set_clock_groups -asynchronous -group ref_clk -group tck -group {prescale half div4}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==================================================================
# Ports
# ==================================================================

# TEST resets every flop asynchronously, and each domain holds its
# reset value until a synchronised TEST, or a flag made from it,
# arrives. Its release is therefore not timed.
set_false_path -from [get_ports test]

# The taps are the ring's phases, asynchronous to REF_CLK by nature. A
# sampling flop may resolve late, and its word is read a whole REF_CLK
# cycle later. What matters is that the 40 flops sample together,
# which the flow's figures measure as the sampling spread.
set_false_path -from [get_ports {tap[*]}]

# SO and DONE leave on falling TCK for the tester's rising edge, and
# keep 20% of the period outside the block, counted from the mean
# arrival of TCK at its registers.
set tck_outside [at_mean_arrival tck]
set_output_delay {*}$tck_outside -max 1.0 [get_ports {so done}]
set_output_delay {*}$tck_outside -min 0.0 [get_ports {so done}]

# ---------------------------------------------------------------------------
# constraint.sdc  Clock, ports and derates of the calibration logic
# ---------------------------------------------------------------------------
# Names ports and leaf pins only: the flow and the timing read the layout flat.

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------
# 100 MHz
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Every register takes the falling edge of GCLK, behind the kit's clock gate (u_clock_gate,
# sg13g2_lgcp_1). Its Liberty passes CLK to GCLK and checks GATE against CLK, so the gate needs
# no generated clock and no gating check of its own.

# Propagated after the tree
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------------------
# Drivers, loads, limits
# ---------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load         0.010 [all_outputs]
set_max_fanout   8     [current_design]

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------
# Cells and nets, clock and data paths alike.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
# Port delays count from CLK at the port, not from the tree's mean arrival: the StrongARM and
# the DAC work on the channel's own CLK, which is CLK at this port, not a leaf of this tree.

# HIT: the StrongARM fires on CLK rising; its SR latch settles 1-2 ns later.
set_input_delay -clock clk -max 2.0 [get_ports hit]
set_input_delay -clock clk -min 1.0 [get_ports hit]

# EN is asynchronous from the periphery: the clock gate's latch and the two-stage synchroniser
# take it in, and it clears the registers and sets the outputs' sleep values directly. Its
# paths get a bound of half a period and no hold check.
# CAL_EN is a setting from the periphery, steady from before EN rises; it is read once, at the
# reset's release (45 cycles after EN at the earliest), so it gets the same bound.
# The clock on both is only the bound's reference: the bound replaces their setup checks.
set_input_delay -clock clk 0.0 [get_ports {en cal_en}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {en cal_en}]
set_false_path -hold -from [get_ports {en cal_en}]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------
# DAC, RST, READY change on the falling edge; the DAC and the preamplifier settle in the rest
# of the half period, and the code must be steady 2 ns before the StrongARM fires on CLK rising.
set_output_delay -clock clk -max 2.0 [get_ports {dac[*] rst ready}]
set_output_delay -clock clk -min 0.0 [get_ports {dac[*] rst ready}]

# PWR is EN through a buffer: EN's bound covers it, and the output delay is only its reference.
set_output_delay -clock clk 0.0 [get_ports pwr]

# ============================================================================
# sar_logic.sdc   timing constraints of the SAR logic
# ============================================================================

set period 41.667
set high   [expr {$period / 2.0}]

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk_run -period $period -waveform [list 0 $high] [get_ports clk_run]
set_clock_uncertainty -setup 0.2  [get_clocks clk_run]
set_clock_uncertainty -hold  0.05 [get_clocks clk_run]

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
# phase_gen drives clk_run and en_logic from its own inverters, and the
# decision latch drives cmp from a NAND. Kit cells of similar strength
# stand in for them.
set_driving_cell -lib_cell sg13g2_buf_2   -pin X [get_ports clk_run]
set_driving_cell -lib_cell sg13g2_inv_1   -pin Y [get_ports {en_logic rst_n}]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y [get_ports cmp]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Comparator decision
# ----------------------------------------------------------------------------
# The comparator evaluates while clk_run is low and the decision latch
# changes cmp at most 3 ns after the falling edge. The latch holds its
# decision through the comparator's reset, so cmp never changes before
# that falling edge.
set_input_delay -clock clk_run -clock_fall -max 3.0 [get_ports cmp]
set_input_delay -clock clk_run -clock_fall -min 0.0 [get_ports cmp]

# ----------------------------------------------------------------------------
# DAC and phase outputs
# ----------------------------------------------------------------------------
# The DAC must settle within 15 ns in the 20.8 ns high phase, and cmp_en
# must be steady before clk_run falls in the comparator clock gate. The
# logic gets 3 ns from the rising edge of clk_run, which leaves the rest of
# the first 5.8 ns to the drivers' first stages. No analog block registers
# these outputs, so the hold check only asks that they change after the
# edge.
set analog_outputs [get_ports {sample cmp_en dac_p[*] dac_n[*]}]
set_output_delay -clock clk_run -max [expr {$period - 3.0}] $analog_outputs
set_output_delay -clock clk_run -min 0.0 $analog_outputs

# ----------------------------------------------------------------------------
# Host outputs
# ----------------------------------------------------------------------------
# code and valid reach the host through the always-on AND cells gated by
# en_logic, and the host registers them on its next rising edge of clk.
# The AND cells, the wiring and the host's setup time get half a period.
# The host's hold time is covered by the clock gate's delay from clk to
# clk_run, which the host's clock does not have.
set host_outputs [get_ports {code[*] valid}]
set_output_delay -clock clk_run -max $high $host_outputs
set_output_delay -clock clk_run -min 0.0   $host_outputs

# ----------------------------------------------------------------------------
# Asynchronous clears
# ----------------------------------------------------------------------------
# en_logic and rst_n clear every flip-flop at once, and their release is
# not timed. While running is low each flip-flop's next state equals its
# clear state, except release_sync[0], whose input is 1. That one is the
# first stage of the two-flop release, so a release close to a clock edge
# costs at most one cycle of wake latency.
set_false_path -from [get_ports {en_logic rst_n}]

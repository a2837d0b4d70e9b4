# ----------------------------------------------------------------------------
# constraint.sdc   timing constraints of the SAR logic
# ----------------------------------------------------------------------------

set clk_period  83.333
set io_budget   [expr {0.2 * $clk_period}]
set derate_pct  5

# ============================================================================
# Clock
# ============================================================================

create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late  [expr {1.0 + $derate_pct / 100.0}]

set_max_fanout 8 [current_design]

# ============================================================================
# Inputs
# ============================================================================

# RST_N is released in step with CLK, so its recovery and removal at every
# register are timed like the synchronous inputs.
set chip_inputs [get_ports {RST_N START BURST BLEN[*] TEST_EN TEST_CODE[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $chip_inputs
set_input_delay -clock CLK -max $io_budget $chip_inputs
set_input_delay -clock CLK -min 0.0        $chip_inputs

# PD has no clock. It clears the frame flops at once, and a PD that pd_meta
# has seen is released while pd_meta still holds the clock gate shut, so no
# gated flop sees an edge near the release. Its recovery and removal there
# are therefore not timed. A pulse shorter than a clock period can end near
# a gated edge, which no constraint covers. The only register that PD feeds
# is pd_meta, the first flop of its synchroniser.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports PD]
set_false_path -from [get_ports PD] -to [all_registers]

# DEC is the comparator's output latch, set only while CLK is low and held
# until the next low phase. It is timed from the falling edge, and its latest
# arrival is the comparator's 25 ns decision-time budget, which leaves the
# logic 16.7 ns before the rising edge that samples it.
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports DEC]
set_input_delay -clock CLK -clock_fall -max 25.0 [get_ports DEC]
set_input_delay -clock CLK -clock_fall -min 0.0  [get_ports DEC]

# ============================================================================
# Outputs to the chip
# ============================================================================

set chip_outputs [get_ports {DOUT[*] DONE CMP_OUT READY}]

set_load 0.010 $chip_outputs
set_output_delay -clock CLK -max $io_budget $chip_outputs
set_output_delay -clock CLK -min 0.0        $chip_outputs

# ============================================================================
# Power-down of the analog blocks
# ============================================================================

# PDA drives the power-down gates of phase_gen, the bias and the comparator,
# which hold no clocked state, so it carries no external delay and is due
# within the period from the sleep flop. From PD it is a path without a
# clock, which is held to 2 ns so that it is timed at all.
set_load 0.020 [get_ports PDA]
set_output_delay -clock CLK 0.0 [get_ports PDA]
set_max_delay 2.0 -from [get_ports PD] -to [get_ports PDA]

# ============================================================================
# Outputs to phase_gen
# ============================================================================

# CONV must fall within the two delay gates that lead the equalizer pulse,
# so it is due 2 ns after the rising edge. SAMPLE falls from a falling-edge
# register, so its 2 ns count from the falling edge (its rise, from a
# rising-edge register, then has half a period).
set_load 0.010 [get_ports {SAMPLE CONV}]
set_output_delay -clock CLK -max [expr {$clk_period - 2.0}]     [get_ports CONV]
set_output_delay -clock CLK -max [expr {$clk_period / 2 - 2.0}] [get_ports SAMPLE]
set_output_delay -clock CLK -min 0.0 [get_ports {SAMPLE CONV}]

# ============================================================================
# Outputs to the DAC drivers
# ============================================================================

# gate of each bit's driver inverter, about 2 fF a micron of width, and
# 5 fF of wire
set driver_width_um {54 27 13.5 6.75 3.4 1.8 1.1 1.1 1.1 1.1}

for {set bit 0} {$bit < 10} {incr bit} {
    set load [expr {0.002 * [lindex $driver_width_um [expr {9 - $bit}]] + 0.005}]
    set_load $load [get_ports [list DACP\[$bit\] DACN\[$bit\]]]
}

# The bottom plates need about 8 driver time constants (16 ns at the 2 ns
# budget) to settle to 10 bits before the latch phase, and the preamplifier
# its own share, so the code is due 10 ns after the rising edge.
set_output_delay -clock CLK -max [expr {$clk_period - 10.0}] [get_ports {DACP[*] DACN[*]}]
set_output_delay -clock CLK -min 0.0 [get_ports {DACP[*] DACN[*]}]

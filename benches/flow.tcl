# ----------------------------------------------------------------------------
# flow.tcl   slack, derate and violations of the routed logic
# ----------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)
set library $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set corners {slow fast}

read_db $results/6_final.odb

define_corners {*}$corners
read_liberty -corner slow $library/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $library/sg13g2_stdcell_fast_1p32V_m40C.lib

read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# ============================================================================
# Layout
# ============================================================================

puts "flow: unrouted [expr {[design_is_routed] ? 0 : 1}]"
puts "flow: antenna_nets [check_antennas]"
drt::check_drc -output_file $::env(FLOW_DRC_REPORT)

# ============================================================================
# Slack
# ============================================================================

proc worst_slack {corner delay} {
    set paths [find_timing_paths -scenes $corner -path_delay $delay \
                 -group_path_count 1 -sort_by_slack]
    if {[llength $paths] == 0} {
        error "no $delay paths at $corner"
    }
    set worst {}
    foreach path $paths {
        set slack [get_property $path slack]
        if {$worst eq {} || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

foreach corner $corners {
    puts "flow: setup $corner [worst_slack $corner max]"
    puts "flow: hold $corner [worst_slack $corner min]"
}

# ============================================================================
# Clock gate and PD
# ============================================================================

# The gate's enable is timed against its latch, and PD reaches PDA through
# gates alone. Both are asked for by name, so that a lost check fails. The
# next search frees the paths of the last one, so each is read at once.
proc only_path {corner delay property args} {
    set paths [find_timing_paths -scenes $corner -path_delay $delay {*}$args \
                 -group_path_count 1 -sort_by_slack]
    if {[llength $paths] == 0} {
        error "no $delay path $args at $corner"
    }
    set path [lindex $paths 0]
    if {$property eq "arrival"} {
        return [get_property [lindex [get_property $path points] end] arrival]
    }
    return [get_property $path $property]
}

set gate_enable [get_pins clock_gate/GATE]

foreach corner $corners {
    puts "flow: gate_setup $corner [only_path $corner max slack -to $gate_enable]"
    puts "flow: gate_hold $corner [only_path $corner min slack -to $gate_enable]"
    puts "flow: pd_to_pda $corner [only_path $corner max arrival \
                                     -from [get_ports PD] -to [get_ports PDA]]"
}

# ============================================================================
# Derate
# ============================================================================

# The derate is measured, not read back from the SDC: the latest and earliest
# arrivals from rising-edge registers, whose launch starts at time zero, are
# timed again with the derate removed. Their ratios are the derates applied.
proc register_arrival {corner delay} {
    set path [lindex [find_timing_paths -scenes $corner -path_delay $delay \
                        -from [all_registers -rise_clock CLK -clock_pins] \
                        -group_path_count 1 -sort_by_slack] 0]
    set points [get_property $path points]
    return [list [get_property [lindex $points end] arrival] \
                 [get_property $path endpoint]]
}

foreach corner $corners {
    set derated($corner,max) [register_arrival $corner max]
    set derated($corner,min) [register_arrival $corner min]
}

unset_timing_derate

foreach corner $corners {
    foreach {delay edge} {max late min early} {
        lassign $derated($corner,$delay) arrival endpoint
        set paths [find_timing_paths -scenes $corner -path_delay $delay \
                     -from [all_registers -rise_clock CLK -clock_pins] -to $endpoint \
                     -group_path_count 1 -sort_by_slack]
        set points [get_property [lindex $paths 0] points]
        set plain [get_property [lindex $points end] arrival]
        puts "flow: derate_$edge $corner [expr {$arrival / $plain}]"
    }
}

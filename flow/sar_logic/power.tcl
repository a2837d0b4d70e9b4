# ----------------------------------------------------------------------------
# power.tcl   routed logic power at typical from simulated activity
# ----------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)
set library $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_db      $results/6_final.odb
read_liberty $library
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef

# activity of the ports and registers from the RTL run, propagated
# through the gates in between
read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
report_activity_annotation

report_power > $::env(FLOW_POWER_REPORT)

# instances by power, for the log
report_power -instances [get_cells -filter "ref_name !~ sg13g2_fill*" *]

# worst setup and hold slack of the routed controller at one corner
foreach lib $::env(TIMING_LIBS) {
    read_liberty $lib
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every endpoint must be constrained, so anything check_setup says fails the run.
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -no_output_delay \
    -multiple_clock -loops -generated_clocks > $::env(TIMING_CHECKS)

report_checks -path_delay max -fields {slew cap fanout} -digits 4
report_checks -path_delay min -fields {slew cap fanout} -digits 4
report_checks -path_delay max -format end -group_path_count 10
report_checks -path_delay min -format end -group_path_count 10

report_worst_slack -max -digits 4 > $::env(TIMING_REPORT)
report_worst_slack -min -digits 4 >> $::env(TIMING_REPORT)

# core area and cell count, fill left out
if {[info exists ::env(DESIGN_REPORT)]} {
    set block [ord::get_db_block]
    set core [$block getCoreArea]
    set dbu [$block getDbUnitsPerMicron]
    set cells 0
    foreach inst [$block getInsts] {
        if {![[$inst getMaster] isFiller]} {
            incr cells
        }
    }
    set report [open $::env(DESIGN_REPORT) w]
    puts $report [format "core_area_um2 %.2f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
    puts $report "cell_count $cells"
    close $report
}

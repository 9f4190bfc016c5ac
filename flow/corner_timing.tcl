if {[catch {
    read_liberty $env(SEQ_LIB)
    read_db $env(SEQ_ODB)
    read_sdc $env(SEQ_SDC)
    set_propagated_clock [all_clocks]
    read_spef $env(SEQ_SPEF)

    set report $env(SEQ_REPORT)
    check_setup -verbose > $report
    report_worst_slack -max -digits 3 >> $report
    report_worst_slack -min -digits 3 >> $report

    set paths [file rootname $report].paths
    report_checks -path_delay max -fields {slew cap fanout} -digits 3 > $paths
    report_checks -path_delay min -fields {slew cap fanout} -digits 3 >> $paths
} message]} {
    puts stderr "corner timing: $message"
    exit 1
}

set flow [file dirname [file normalize [info script]]]
set root [file dirname $flow]
source [file join $flow reports.tcl]

proc fail {message} {
    puts stderr "seq_flow: $message"
    exit 1
}

# run folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    set run [file join $root build seq_flow]
}
set work [file join $run orfs]
file delete -force $work
file mkdir $work [file join $work home]

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name is not set to a folder"
    }
}

# tools keep their settings in the run folder, and one core serves every step
set env(HOME) [file join $work home]
set env(XDG_RUNTIME_DIR) [file join $work runtime]
file mkdir $env(XDG_RUNTIME_DIR)
file attributes $env(XDG_RUNTIME_DIR) -permissions 0700
foreach name {MAKEFLAGS MFLAGS MAKELEVEL} {
    unset -nocomplain env($name)
}

# routed and finished design
set log [file join $run flow.log]
cd $work
if {[catch {
    exec make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $flow config.mk] \
        WORK_HOME=$work NUM_CORES=1 finish >& $log
} message]} {
    fail "the flow failed ([lindex [split $message \n] end]), see $log"
}
set results [file join $work results sky130hd lamqr_seq base]
foreach name {6_final.odb 6_final.gds 6_final.spef} {
    if {![file isfile [file join $results $name]] || [file size [file join $results $name]] == 0} {
        fail "the flow left no $name"
    }
}

# each corner of config.mk on its own, with the routed parasitics
set liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
foreach {corner library} {slow ss_100C_1v60 fast ff_n40C_1v95} {
    set env(SEQ_ODB) [file join $results 6_final.odb]
    set env(SEQ_SPEF) [file join $results 6_final.spef]
    set env(SEQ_SDC) [file join $flow lamqr_seq.sdc]
    set env(SEQ_LIB) [file join $liberty sky130_fd_sc_hd__$library.lib]
    set env(SEQ_REPORT) [file join $run timing_$corner.rpt]
    file delete -force $env(SEQ_REPORT)
    if {[catch {
        exec openroad -exit -no_init -no_splash -threads 1 [file join $flow corner_timing.tcl] \
            >& [file join $run timing_$corner.log]
    } message]} {
        fail "timing at the $corner corner failed, see [file join $run timing_$corner.log]"
    }
}

set reports [file join $work reports sky130hd lamqr_seq base]
set logs [file join $work logs sky130hd lamqr_seq base]
if {[catch {
    flow_figures [file join $run timing_slow.rpt] [file join $run timing_fast.rpt] \
        [file join $logs 5_2_route.log] [file join $reports 5_route_drc.rpt]
} figures]} {
    fail $figures
}
puts [figure_lines $figures]

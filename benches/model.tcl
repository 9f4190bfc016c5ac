#!/usr/bin/env tclsh
# usage: tclsh benches/model.tcl, from the project's root, under signoff (a command bench)

set root [pwd]
source [file join $root benches model_lib.tcl]

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "run it from signoff: $name is not set"
    }
    return $::env($name)
}

proc main {} {
    global root
    set folder [need_env SIGNOFF_DIR]
    set header [need_env SIGNOFF_HEADER]
    set netlist [need_env SIGNOFF_NETLIST]
    foreach tool {ngspice iverilog vvp python3} {
        if {[auto_execok $tool] eq ""} { error "$tool is not on PATH" }
    }

    # block benches
    set react [run_deck $root $folder $header $netlist model_react {}]
    set dead [run_deck $root $folder $header $netlist model_dead {}]
    set onset [run_deck $root $folder $header $netlist model_switch [list full 0] model_onset]
    set drive [switch_drive $react $dead [dict get $onset onset_ns]]
    set switch [run_deck $root $folder $header $netlist model_switch $drive]

    # the model's times
    set times [model_times $react $dead $switch]
    dict for {name value} $times { puts [format "# %s = %.4f ns" $name $value] }

    # the model in Icarus
    set model [run_model $root $folder $times]

    # the whole circuit's quench at the same corner
    set circuit [run_quench $root $folder $header $netlist]

    set error [dead_error $model $circuit]
    puts [format "# model dead time %.4f and %.4f ns, circuit %.4f and %.4f ns" \
        [dict get $model dead1_ns] [dict get $model dead2_ns] \
        [dict get $circuit dead1_ns] [dict get $circuit dead2_ns]]
    foreach name {onset_ps react_ps fall_ps recharge_ps} key {t_onset t_react t_fall t_recharge} {
        puts [format "%s = %.6g" $name [expr {[dict get $times $key] * 1e3}]]
    }
    puts [format "dead_ns = %.6g" [dict get $times t_dead]]
    puts [format "rearm_ns = %.6g" [dict get $times t_rearm]]
    puts [format "circuit_dead_ns = %.6g" [dict get $circuit dead_ns]]
    puts [format "dead_error_pct = %.6g" $error]
    puts [format "periodic_mcps = %.6g" [dict get $model periodic_mcps]]
}

if {[catch main message]} {
    puts "model: error: $message"
    exit 1
}

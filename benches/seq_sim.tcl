#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]

# the bench's figure: exactly one "failures = N" line, and as many FAIL lines as it counts
proc failures {text} {
    set found {}
    set flagged 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match FAIL* $line]} {
            incr flagged
        }
        if {[regexp {^failures\M} $line]} {
            if {![regexp {^failures = ([0-9]+)$} $line -> number]} {
                error "unparsed line: $line"
            }
            lappend found [scan $number %d]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] lines of failures, expected one"
    }
    set number [lindex $found 0]
    if {$number != $flagged} {
        error "failures = $number with $flagged FAIL lines"
    }
    return $number
}

# a tool's output; a non-zero exit is an error
proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        puts $output
        error "[lindex $args 0] failed"
    }
    return $output
}

proc main {root} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build seq_sim]
    }
    file mkdir $folder
    set image [file join $folder seq_sim.vvp]

    set compiled [run iverilog -g2012 -o $image [file join $root rtl lamqr_seq.sv] \
                      [file join $root model lamqr_model.sv] [file join $root benches seq_sim_tb.sv]]
    if {$compiled ne ""} {
        puts $compiled
    }
    set output [run vvp -n $image]
    set channel [open [file join $folder seq_sim.log] w]
    puts $channel $output
    close $channel

    foreach line [split $output \n] {
        if {![regexp {^\s*failures\M} $line]} {
            puts $line
        }
    }
    puts "failures = [failures $output]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $root} message]} {
        puts stderr "seq_sim: $message"
        exit 1
    }
}

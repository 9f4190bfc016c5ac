# decks

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# .include lines name files from the project's root; ngspice would look beside the run
proc inline_includes {root text {depth 0}} {
    if {$depth > 4} { error "includes nested more than four deep" }
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path]} {
            if {[file pathtype $path] ne "absolute"} { set path [file join $root $path] }
            if {![file readable $path]} { error "included file $path is missing" }
            lappend out "* from $path" [inline_includes $root [read_text $path] [expr {$depth + 1}]]
        } else {
            lappend out $line
        }
    }
    return [join $out \n]
}

# each parameter must be on one of the deck's own .param lines
proc set_params {text params} {
    dict for {name value} $params {
        set pattern "(?n)^(\\.param\\s(?:.*\\s)?)${name}=\\S+"
        if {![regsub $pattern $text "\\1${name}=${value}" text]} {
            error "the deck has no .param $name"
        }
    }
    return $text
}

proc deck_text {root path header netlist params} {
    set text [read_text $path]
    set cut [string first \n $text]
    if {$cut < 0} { error "$path has no body" }
    set title [string range $text 0 [expr {$cut - 1}]]
    set body [set_params [string range $text [expr {$cut + 1}] end] $params]
    set body [inline_includes $root $body]
    return "$title\n.include $header\n.include $netlist\n$body\n"
}

# figures

# name = number lines; any ngspice error, or a figure that is no number, fails
proc parse_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|timestep too small|simulation\(s\) aborted|measure.*failed} $line]} {
            error "simulator: [string trim $line]"
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "figure $name is not a number: $value"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc require {figures names where} {
    foreach name $names {
        if {![dict exists $figures $name]} { error "$where printed no $name" }
    }
}

proc run_ngspice {folder name text} {
    set path [file join $folder $name.sp]
    write_text $path $text
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp 2>@1} output]
    cd $here
    write_text [file join $folder $name.log] $output
    if {$failed} { error "ngspice failed on $name: [lindex [split $output \n] end]" }
    return $output
}

proc run_deck {root folder header netlist name params {run ""}} {
    if {$run eq ""} { set run $name }
    set text [deck_text $root [file join $root benches $name.sp] $header $netlist $params]
    return [parse_figures [run_ngspice $folder $run $text]]
}

# the model's times

# the switch bench's event edges: the logic's edges after DET, placed after its own crossing
proc switch_drive {react dead onset {photon 40.0}} {
    require $react {det_ns} "model_react"
    set names {arm_fall_ns hold_rise_ns rstr_rise_ns hold_fall_ns rst_rise_ns rst_fall_ns rstr_fall_ns arm_rise_ns}
    require $dead $names "model_dead"
    set detect [expr {$photon + $onset + [dict get $react det_ns]}]
    set drive [dict create full 1 tph ${photon}n]
    foreach name $names param {tarmf tholdr trstrr tholdf trstr trstf trstrf tarmr} {
        dict set drive $param [format %.4fn [expr {$detect + [dict get $dead $name]}]]
    }
    return $drive
}

# dead time and rearm are sums of block delays: crossing to DET, DET to RST, RST to recharge
proc model_times {react dead switch} {
    require $react {react_ns det_ns} "model_react"
    require $dead {rst_rise_ns pulse_fall_ns} "model_dead"
    require $switch {onset_ns fall_ns rst_start_ns recharge_ns} "model_switch"
    set start [expr {[dict get $dead rst_rise_ns] + [dict get $switch rst_start_ns]}]
    set times [dict create \
        t_onset [dict get $switch onset_ns] \
        t_react [dict get $react react_ns] \
        t_fall [dict get $switch fall_ns] \
        t_dead [expr {[dict get $react det_ns] + $start}] \
        t_recharge [dict get $switch recharge_ns] \
        t_rearm [expr {[dict get $dead pulse_fall_ns] - $start}]]
    dict for {name value} $times {
        if {$value <= 0} { error "model time $name is $value ns" }
    }
    return $times
}

# the model

# the model's testbench with the times as parameters, into vvp
proc compile_model {root vvp times} {
    set defines {}
    foreach {key param} {t_onset T_ONSET t_react T_REACT t_fall T_FALL t_dead T_DEAD
                         t_recharge T_RECHARGE t_rearm T_REARM} {
        lappend defines -P lamqr_model_tb.$param=[dict get $times $key]
    }
    exec iverilog -g2012 {*}$defines -o $vvp \
        [file join $root model lamqr_model.sv] [file join $root model lamqr_model_tb.sv] 2>@1
    return $vvp
}

proc run_model {root folder times} {
    set vvp [compile_model $root [file join $folder model.vvp] $times]
    set quench [parse_figures [exec vvp -n $vvp +quench 2>@1]]
    require $quench {dead1_ns dead2_ns pulses} "the model's quench"
    if {[dict get $quench pulses] != 2} { error "the model counted [dict get $quench pulses] of two photons" }
    set rate [periodic_rate $vvp [dict get $times t_dead]]
    return [dict merge $quench [dict create periodic_mcps $rate]]
}

# periodic photons: the highest counted rate over periods from 0.9 to 1.5 dead times
proc periodic_rate {vvp dead} {
    set best 0.0
    for {set step 0} {$step <= 240} {incr step} {
        set period [expr {$dead * (0.9 + $step * 0.0025)}]
        set run [parse_figures [exec vvp -n $vvp +periodic +period_ns=$period +photons=400 2>@1]]
        require $run {counted_mcps} "the model's periodic run"
        set best [expr {max($best, [dict get $run counted_mcps])}]
    }
    return $best
}

# the whole circuit

proc run_quench {root folder header netlist} {
    set text [deck_text $root [file join $root benches quench.sp] $header $netlist {}]
    run_ngspice $folder quench $text
    set output [exec python3 [file join $root benches measure.py] quench [file join $folder quench.txt] 2>@1]
    set figures [parse_figures $output]
    require $figures {dead_ns dead1_ns dead2_ns pulses} "the quench's measure"
    return $figures
}

# the worse of the two events, in % of the circuit's
proc dead_error {model circuit} {
    set worst -1.0
    foreach name {dead1_ns dead2_ns} {
        set ours [dict get $model $name]
        set theirs [dict get $circuit $name]
        if {$theirs <= 0} { error "the circuit's $name is $theirs" }
        set worst [expr {max($worst, abs($ours - $theirs) / $theirs * 100.0)}]
    }
    return $worst
}

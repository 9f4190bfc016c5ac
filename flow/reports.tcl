proc report_text {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# slack as OpenSTA prints it with -digits 3; INF, nan and exponents are refused
proc slack_ns {text path} {
    if {![regexp {^-?[0-9]+\.[0-9]+$} $text] || abs($text) >= 1000.0} {
        error "unreadable slack '$text' in $path"
    }
    return [expr {double($text)}]
}

# one corner's report from flow/corner_timing.tcl: check_setup's findings, then the worst slacks
proc corner_slacks {path} {
    set slacks [dict create]
    foreach line [split [report_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^worst slack (max|min) (\S+)$} $line -> check value]} {
            error "unexpected line in $path: $line"
        }
        set name [dict get {max setup min hold} $check]
        if {[dict exists $slacks $name]} {
            error "two $check slacks in $path"
        }
        dict set slacks $name [slack_ns $value $path]
    }
    foreach name {setup hold} {
        if {![dict exists $slacks $name]} {
            error "no $name slack in $path"
        }
    }
    return $slacks
}

# the last detailed-route iteration's count and the last antenna check, from the route log;
# the route's DRC report must list as many violations as the log counts
proc route_violations {log drc_report} {
    set text [report_text $log]
    set drc ""
    set antenna ""
    foreach line [split $text \n] {
        regexp {\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.} $line -> drc
        regexp {\[INFO ANT-0002\] Found ([0-9]+) net violations\.} $line -> antenna
    }
    if {![regexp {\[INFO DRT-0198\] Complete detail routing\.} $text]} {
        error "detailed route did not complete in $log"
    }
    if {$drc eq ""} {
        error "no routing violation count in $log"
    }
    if {$antenna eq ""} {
        error "no antenna check in $log"
    }

    set listed 0
    foreach line [split [report_text $drc_report] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: } $line]} {
            incr listed
        } elseif {![regexp {^\s+(srcs: |bbox = )} $line]} {
            error "unexpected line in $drc_report: $line"
        }
    }
    if {$listed != $drc} {
        error "$drc_report lists $listed violations, $log counts $drc"
    }
    return [dict create drc $drc antenna $antenna]
}

proc flow_figures {slow_report fast_report route_log drc_report} {
    set slow [corner_slacks $slow_report]
    set fast [corner_slacks $fast_report]
    set route [route_violations $route_log $drc_report]
    set figures [dict create]
    foreach name {setup hold} {
        dict set figures slow_$name [dict get $slow $name]
        dict set figures fast_$name [dict get $fast $name]
        dict set figures ${name}_slack_ns [expr {min([dict get $slow $name], [dict get $fast $name])}]
    }
    dict set figures drc [dict get $route drc]
    dict set figures antenna [dict get $route antenna]
    dict set figures violations [expr {[dict get $route drc] + [dict get $route antenna]}]
    return $figures
}

proc figure_lines {figures} {
    dict with figures {
        return [join [list \
            [format "# slow corner: setup %.3f ns, hold %.3f ns" $slow_setup $slow_hold] \
            [format "# fast corner: setup %.3f ns, hold %.3f ns" $fast_setup $fast_hold] \
            "# routing violations after detailed route: $drc, antenna violations: $antenna" \
            [format "setup_slack_ns = %.3f" $setup_slack_ns] \
            [format "hold_slack_ns = %.3f" $hold_slack_ns] \
            "violations = $violations"] \n]
    }
}

# Flow report readers
namespace eval reports {}

proc reports::load {path} {
    if {![file exists $path]} {
        error "reports: no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Violations left by the detailed router
# The router prints a count after every iteration, and the last one stands.
proc reports::route_violations {path} {
    set counts [regexp -all -inline -line {Number of violations = (.*)$} [reports::load $path]]
    if {[llength $counts] == 0} {
        error "reports: no violation count in $path"
    }
    set count [string trimright [lindex $counts end] .]
    if {![string is integer -strict $count] || $count < 0} {
        error "reports: violation count '$count' in $path is not a count"
    }
    return $count
}

# Worst slack of each corner and check
# Each heading "corner NAME CHECK" is followed by one slack row for every path group.
proc reports::corner_slacks {path} {
    set slacks [dict create]
    set key {}
    foreach line [split [reports::load $path] \n] {
        set line [string trim $line]
        if {[regexp {^corner (\S+) (setup|hold)$} $line -> corner check]} {
            set key [list $corner $check]
            if {[dict exists $slacks $key]} {
                error "reports: $corner $check appears twice in $path"
            }
            dict set slacks $key {}
            continue
        }
        if {$line eq "" || [string match Group* $line] || [string match ---* $line]} {
            continue
        }
        if {$key eq {}} {
            error "reports: line '$line' before any corner heading in $path"
        }
        set value [lindex $line end]
        if {![string is double -strict $value]} {
            error "reports: slack '$value' in $path is not a number"
        }
        dict lappend slacks $key $value
    }

    set worst [dict create]
    dict for {key values} $slacks {
        if {[llength $values] == 0} {
            error "reports: no path group under [join $key] in $path"
        }
        dict set worst $key [tcl::mathfunc::min {*}$values]
    }
    return $worst
}

# Worst slack of one check over the named corners
proc reports::worst_slack {slacks check corners} {
    set values {}
    foreach corner $corners {
        set key [list $corner $check]
        if {![dict exists $slacks $key]} {
            error "reports: no $check slack at corner $corner"
        }
        lappend values [dict get $slacks $key]
    }
    if {[llength $values] == 0} {
        error "reports: no corner given for $check slack"
    }
    return [tcl::mathfunc::min {*}$values]
}

# Count of placed components whose master matches a pattern
# The count given on the COMPONENTS line must match the entries read.
proc reports::count_cells {path pattern} {
    set text [reports::load $path]
    if {![regexp -line {^COMPONENTS (\S+) ;$} $text -> declared]} {
        error "reports: no COMPONENTS section in $path"
    }
    if {![regexp {\nCOMPONENTS \S+ ;\n(.*?)\nEND COMPONENTS} $text -> body]} {
        error "reports: COMPONENTS section in $path has no end"
    }
    if {![string is integer -strict $declared]} {
        error "reports: component count '$declared' in $path is not a count"
    }

    set total 0
    set count 0
    foreach {match master} [regexp -all -inline -line {^\s*-\s+\S+\s+(\S+)} $body] {
        incr total
        if {[string match $pattern $master]} {
            incr count
        }
    }
    if {$total != $declared} {
        error "reports: $path declares $declared components and lists $total"
    }
    return $count
}

# Longest and shortest delay from the clock to one output at each corner
# Each heading "corner NAME max|min" is followed by OpenSTA's endpoint table, whose
# row for the port gives the required delay, the actual delay and the slack.
proc reports::port_delays {path port} {
    set delays [dict create]
    set key {}
    foreach line [split [reports::load $path] \n] {
        set line [string trim $line]
        if {[regexp {^corner (\S+) (max|min)$} $line -> corner delay]} {
            set key [list $corner $delay]
            if {[dict exists $delays $key]} {
                error "reports: $corner $delay appears twice in $path"
            }
            dict set delays $key {}
            continue
        }
        if {![string match "$port (output)*" $line]} {
            continue
        }
        if {$key eq {}} {
            error "reports: row of $port before any corner heading in $path"
        }
        if {[dict get $delays $key] ne {}} {
            error "reports: two rows of $port under [join $key] in $path"
        }
        set actual [lindex $line 3]
        if {[llength $line] < 5 || ![string is double -strict $actual]} {
            error "reports: delay '$actual' of $port in $path is not a number"
        }
        dict set delays $key $actual
    }

    dict for {key value} $delays {
        if {$value eq {}} {
            error "reports: no row of $port under [join $key] in $path"
        }
    }
    return $delays
}

# Shortest and longest clock latency to the flops at each corner
# Each heading "corner NAME" is followed by report_clock_latency, and the total
# latency line of its rise -> rise table holds the minimum and the maximum.
proc reports::clock_latencies {path} {
    set latencies [dict create]
    set corners {}
    set corner {}
    set edge {}
    foreach line [split [reports::load $path] \n] {
        set line [string trim $line]
        if {[regexp {^corner (\S+)$} $line -> corner]} {
            if {$corner in $corners} {
                error "reports: corner $corner appears twice in $path"
            }
            lappend corners $corner
            set edge {}
            continue
        }
        if {[regexp {^(rise|fall) -> (rise|fall)$} $line -> from to]} {
            set edge "$from $to"
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+latency$} $line -> low high]} {
            continue
        }
        if {$corner eq {}} {
            error "reports: latency before any corner heading in $path"
        }
        if {$edge ne "rise rise"} {
            continue
        }
        if {![string is double -strict $low] || ![string is double -strict $high]} {
            error "reports: latency '$low $high' in $path is not a pair of numbers"
        }
        if {[dict exists $latencies [list $corner min]]} {
            error "reports: two rise latencies under corner $corner in $path"
        }
        dict set latencies [list $corner min] $low
        dict set latencies [list $corner max] $high
    }

    if {[llength $corners] == 0} {
        error "reports: no corner heading in $path"
    }
    foreach corner $corners {
        if {![dict exists $latencies [list $corner min]]} {
            error "reports: no rise latency under corner $corner in $path"
        }
    }
    return $latencies
}

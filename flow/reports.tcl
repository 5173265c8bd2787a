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

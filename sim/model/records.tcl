# SULCA model record tables
# Usage: tclsh sim/model/records.tcl linearity|tones RUNS TABLE
# RUNS is the --out folder of signoff sim; every sample's command.log is read.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib measure.tcl]

namespace eval records {}

# Figures printed by one run, as a dict
proc records::figures {path} {
    if {![file readable $path]} {
        error "records: no run log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "records: $path gives $name as $value"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Run folders of one bench, in sample order
proc records::runs {folder bench} {
    set runs [glob -nocomplain -directory [file join $folder spec $bench] -type d *]
    if {[llength $runs] == 0} {
        error "records: no runs of $bench under $folder"
    }
    set ordered {}
    foreach run $runs {
        set sample 0
        regexp {sample_(\d+)$} $run -> sample
        lappend ordered [list $sample $run]
    }
    return [lsort -integer -index 0 $ordered]
}

# Fetch a figure or fail with the run that lacks it
proc records::get {figures name run} {
    if {![dict exists $figures $name]} {
        error "records: $run printed no $name"
    }
    return [dict get $figures $name]
}

proc records::linearity {folder table} {
    set channel [open $table w]
    puts $channel "sample inl_lsb inl_code dnl_lsb dnl_code sfdr_dbc spur_bin"
    set inl {}
    set dnl {}
    set sfdr {}
    foreach entry [records::runs $folder linearity] {
        lassign $entry sample run
        set figures [records::figures [file join $run command.log]]
        set row [list $sample]
        foreach name {inl_lsb inl_code dnl_lsb dnl_code sfdr_dbc spur_bin} {
            lappend row [records::get $figures $name $run]
        }
        puts $channel [join $row " "]
        lappend inl [lindex $row 1]
        lappend dnl [lindex $row 3]
        lappend sfdr [lindex $row 5]
    }
    close $channel
    puts "records: [llength $inl] samples in $table"
    measure::report samples [llength $inl]
    measure::report inl_worst_lsb [tcl::mathfunc::max {*}$inl]
    measure::report inl_mean_lsb [expr {[tcl::mathop::+ {*}$inl] / [llength $inl]}]
    measure::report dnl_worst_lsb [tcl::mathfunc::max {*}$dnl]
    measure::report dnl_mean_lsb [expr {[tcl::mathop::+ {*}$dnl] / [llength $dnl]}]
    measure::report sfdr_worst_dbc [tcl::mathfunc::min {*}$sfdr]
    measure::report sfdr_mean_dbc [expr {[tcl::mathop::+ {*}$sfdr] / [llength $sfdr]}]
}

proc records::tones {folder table} {
    set channel [open $table w]
    puts $channel "sample tone_mhz sfdr_dbc spur_bin"
    set worst 1e9
    foreach entry [records::runs $folder tones] {
        lassign $entry sample run
        set figures [records::figures [file join $run command.log]]
        set count 0
        foreach name [lsort -dictionary [dict keys $figures]] {
            if {![regexp {^sfdr_(\d+)_dbc$} $name -> cycles]} continue
            set value [dict get $figures $name]
            puts $channel [format "%d %.4f %.2f %d" $sample [records::get $figures tone_${cycles}_mhz $run] $value [records::get $figures spur_${cycles}_bin $run]]
            set worst [expr {min($worst, $value)}]
            incr count
        }
        if {$count == 0} {
            error "records: $run printed no tone"
        }
    }
    close $channel
    puts "records: tones in $table"
    measure::report sfdr_worst_dbc $worst
}

proc records::main {arguments} {
    lassign $arguments kind folder table
    if {$table eq ""} {
        error "usage: tclsh sim/model/records.tcl linearity|tones RUNS TABLE"
    }
    file mkdir [file dirname $table]
    switch -- $kind {
        linearity { records::linearity $folder $table }
        tones     { records::tones $folder $table }
        default   { error "records: unknown record '$kind'" }
    }
}

# Run as a script, or only define the procedures when sourced by the tests
if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {records::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

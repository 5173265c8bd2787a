# Model record table tests
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sim model records.tcl]
source [file join $root tests harness.tcl]

set cases [file join $root tests cases]
set folder [file join $root build tests model_records]
file delete -force $folder
file mkdir $folder

# Run one record and return its figures as a dict
proc record {kind runs} {
    set table [file join $::folder $kind.txt]
    set output [exec tclsh [file join $::root sim model records.tcl] $kind [file join $::cases $runs] $table]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

test linearity_worst_of_each_figure {
    # INL is worst in sample 1, DNL and SFDR in sample 2
    set figures [record linearity model_records_good]
    near [dict get $figures samples] 2 0
    near [dict get $figures inl_worst_lsb] 0.31 1e-9
    near [dict get $figures dnl_worst_lsb] 0.18 1e-9
    near [dict get $figures sfdr_worst_dbc] 72.5 1e-9
    near [dict get $figures inl_mean_lsb] 0.265 1e-9
    near [dict get $figures sfdr_mean_dbc] 74.0 1e-9
}
test linearity_table_has_a_row_per_sample {
    record linearity model_records_good
    set channel [open [file join $folder linearity.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    near [llength $lines] 3 0
    if {[lindex $lines 2] ne "2 0.22 575 0.18 576 72.5 615"} { error "second sample row is '[lindex $lines 2]'" }
}
test tones_worst_tone_in_first_sample {
    near [dict get [record tones model_records_good] sfdr_worst_dbc] 71.0 1e-9
}
test tones_table_lists_each_tone {
    record tones model_records_good
    set channel [open [file join $folder tones.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    near [llength $lines] 5 0
}
test garbled_figure_fails {
    fails {records::figures [file join $cases model_records_garbled spec linearity typical_sample_1 command.log]} "gives inl_lsb"
}
test missing_figure_fails {
    fails {records::linearity [file join $cases model_records_short] [file join $folder short.txt]} "printed no sfdr_dbc"
}
test missing_runs_fail {
    fails {records::linearity [file join $cases no_such_records] [file join $folder none.txt]} "no runs of linearity"
}
test missing_log_fails {
    fails {records::figures [file join $cases no_such_records command.log]} "no run log"
}

finish

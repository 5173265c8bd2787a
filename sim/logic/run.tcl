# SULCA logic benches
# Usage: tclsh sim/logic/run.tcl logic|reset ?FOLDER?
# FOLDER defaults to $SIGNOFF_DIR, then build/logic/bench.

namespace eval logic {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable ignored {sorry: ifnone with an edge-sensitive path}
}

# Find the kit's Verilog models of the standard cells
proc logic::kit_models {} {
    set pdk_root /opt/pdk
    if {[info exists ::env(PDK_ROOT)]} { set pdk_root $::env(PDK_ROOT) }
    set folder [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set options {}
    foreach name {sg13g2_stdcell.v sg13g2_udp.v} {
        set path [file join $folder $name]
        if {![file readable $path]} { error "no kit model $path" }
        lappend options -l $path
    }
    return $options
}

# Stop when a source is missing or older than what it is built from
proc logic::require {path {sources {}}} {
    variable root
    set full [file join $root $path]
    if {![file readable $full]} { error "$path is missing" }
    foreach source $sources {
        if {[file mtime [file join $root $source]] > [file mtime $full]} {
            error "$path is older than $source; rebuild it"
        }
    }
    return $full
}

# Compile one testbench with Icarus
proc logic::compile {output top sources {defines {}}} {
    variable root
    variable ignored
    set command [list iverilog -g2012 -Wall {*}$defines -o $output -s $top]
    foreach source $sources { lappend command [file join $root $source] }
    lappend command {*}[logic::kit_models]
    set status [catch {exec {*}$command 2>@1} text]
    foreach line [split $text \n] {
        if {$line ne "" && [string first $ignored $line] < 0} { puts $line }
    }
    if {$status || ![file exists $output]} { error "compile of $top failed" }
}

# Take the count NAME = N from a bench's output, which must match its exit status
proc logic::count {text name status} {
    set found [regexp -all -line -inline "^$name = (.*)\$" $text]
    if {[llength $found] == 0} { error "no '$name = N' line in the bench output" }
    if {[llength $found] != 2} { error "more than one '$name' line in the bench output" }
    set value [lindex $found 1]
    if {![string is digit -strict $value]} { error "'$name = $value' is not a count" }
    set value [scan $value %d]
    set expected [expr {min($value, 255)}]
    if {$status != $expected} {
        error "bench exited with status $status after printing $name = $value"
    }
    return $value
}

# Run one compiled bench, echo its progress and return its count
proc logic::simulate {vvp name log_path} {
    set log [open $log_path w]
    set channel [open [list | vvp -n $vvp 2>@1] r]
    set text ""
    while {[gets $channel line] >= 0} {
        puts $log $line
        append text $line \n
        if {![regexp "^$name = " $line]} { puts $line; flush stdout }
    }
    close $log
    set status 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} { error "vvp failed: $message" }
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [logic::count $text $name $status]
}

# Self-checking bench of the logic around the model
proc logic::bench {folder} {
    logic::require model/sulca_model.sv
    set vvp [file join $folder logic_bench.vvp]
    logic::compile $vvp sulca_logic_tb {
        tests/logic/sulca_logic_tb.sv rtl/sulca_clock_gate.sv rtl/sulca_logic.sv model/sulca_model.sv
    }
    set failures [logic::simulate $vvp failures [file join $folder logic_bench.log]]
    puts "failures = $failures"
}

# Reset test on the RTL and on the synthesised netlist
proc logic::reset {folder} {
    logic::require build/logic/sulca_logic_cells.v {rtl/sulca_clock_gate.sv rtl/sulca_logic.sv flow/synth.tcl}
    set total 0
    foreach {view sources defines} {
        rtl {rtl/sulca_clock_gate.sv rtl/sulca_logic.sv} {}
        cells {build/logic/sulca_logic_cells.v} {-DKIT_CELLS}
    } {
        set vvp [file join $folder reset_$view.vvp]
        logic::compile $vvp sulca_reset_tb [list tests/logic/sulca_reset_tb.sv {*}$sources] $defines
        set count [logic::simulate $vvp unknown_outputs [file join $folder reset_$view.log]]
        puts "$view: $count unknown outputs"
        incr total $count
    }
    puts "unknown_outputs = $total"
}

proc logic::main {arguments} {
    variable root
    lassign $arguments bench folder
    if {$folder eq ""} {
        if {[info exists ::env(SIGNOFF_DIR)]} {
            set folder $::env(SIGNOFF_DIR)
        } else {
            set folder [file join $root build logic bench]
        }
    }
    file mkdir $folder
    set folder [file normalize $folder]
    switch -- $bench {
        logic   { logic::bench $folder }
        reset   { logic::reset $folder }
        default { error "usage: run.tcl logic|reset ?FOLDER?" }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main $argv} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}

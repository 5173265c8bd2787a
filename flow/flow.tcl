# SULCA logic flow
# Usage: tclsh flow/flow.tcl [FOLDER]; FOLDER defaults to $SIGNOFF_DIR.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]

# Stop with the tail of a failed step's log
proc fail {message {log ""}} {
    puts stderr "flow: $message"
    if {$log ne "" && [file exists $log]} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-30 end] \n]
    }
    exit 1
}

# Run one target of the stock flow into its own log
proc make_target {target log} {
    global make
    set start [clock seconds]
    if {[catch {exec {*}$make {*}$target >& $log}]} {
        fail "make $target failed, see $log" $log
    }
    puts "make $target finished in [expr {[clock seconds] - $start}] s"
}

# Pick the run folder
set folder [lindex $argv 0]
if {$folder eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "no folder given and SIGNOFF_DIR is not set"
    }
    set folder $env(SIGNOFF_DIR)
}
set folder [file normalize $folder]
if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not point at the stock flow"
}

# Start from an empty work area
set work [file join $folder orfs]
set netlist [file join $folder sulca_logic_routed.v]
file delete -force $work $netlist
file mkdir $work

# Keep an outer make's jobs and flags out of the flow's own make
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}
set env(SULCA_ROOT) $root
set env(TMPDIR) /tmp
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work NUM_CORES=2]

# Run the flow, then write the routed netlist with its fill cells
set start [clock seconds]
make_target all [file join $folder flow.log]
make_target 6_final.odb.v [file join $folder netlist.log]
set minutes [expr {([clock seconds] - $start) / 60.0}]
puts [format "flow finished in %.1f min" $minutes]

set stage [file join ihp-sg13g2 sulca_logic base]
set results [file join $work results $stage]
set reports_dir [file join $work reports $stage]
set logs [file join $work logs $stage]

# Read the figures from the flow's reports
if {[catch {
    set violations [reports::route_violations [file join $logs 5_2_route.log]]
    set slacks [reports::corner_slacks [file join $reports_dir 6_corner_slack.rpt]]
    set setup [reports::worst_slack $slacks setup {slow fast}]
    set hold [reports::worst_slack $slacks hold {slow fast}]

    # pin timing of the datasheet, with code held against clk at the pin
    set code [reports::corner_slacks [file join $reports_dir 6_code_slack.rpt]]
    set ready [reports::port_delays [file join $reports_dir 6_ready_delay.rpt] ready]
    set latency [reports::clock_latencies [file join $reports_dir 6_clock_latency.rpt]]
    set pins {}
    foreach corner {slow fast} {
        foreach check {setup hold} {
            lappend pins code_${check}_${corner}_ns [reports::worst_slack $code $check [list $corner]]
        }
        foreach bound {min max} {
            lappend pins ready_delay_${bound}_${corner}_ns [dict get $ready [list $corner $bound]]
            lappend pins clock_latency_${bound}_${corner}_ns [dict get $latency [list $corner $bound]]
        }
    }

    set def [file join $results 6_final.def]
    set decaps [reports::count_cells $def sg13g2_decap_*]
    set fills [reports::count_cells $def sg13g2_fill_*]
    set gates [reports::count_cells $def sg13g2_lgcp_*]
    set cells [expr {[reports::count_cells $def *] - $fills - $decaps}]
} message]} {
    fail $message
}

puts "router_violations = $violations"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "decap_cells = $decaps"
puts "fill_cells = $fills"
puts "clock_gates = $gates"
puts "logic_cells = $cells"
foreach corner {slow fast} {
    foreach check {setup hold} {
        puts "${check}_${corner}_ns = [dict get $slacks [list $corner $check]]"
    }
}
foreach {name value} $pins {
    puts "$name = $value"
}

# Hand the routed netlist on once every figure is read
file copy -force [file join $results 6_final.odb.v] $netlist
puts "wrote $netlist"

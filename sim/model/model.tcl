# SULCA model bench
# Usage: tclsh sim/model/model.tcl sfdr|agree|linearity|tones|parameters [FOLDER]; FOLDER defaults to $SIGNOFF_DIR.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib measure.tcl]
source [file join $root lib spectrum.tcl]
source [file join $root sim model network.tcl]

namespace eval bench {
    variable lsb [expr {0.6 / 1024.0}]
    variable period 50.0
    variable record 4096
    variable cycles 205
    variable tone_dbfs -1.0
    variable charge 0.26e-12
    variable wake_ns 100.0
    variable open_ns 4100.0
    variable start_ns 4200.0

    # The agreement run reads 32 levels, each 1 ns before the next code. The model's VREF
    # rises from 0 with ref_wake_tau (0.35 us) while the transistors start awake at their
    # operating point, so the model gets the pins 5 us late, awake and in reset until then.
    variable agree_count 32
    variable guard 1e-9
    variable lead_ns 5000.0
}

proc bench::progress {text} {
    puts "model: $text"
    flush stdout
}

proc bench::environment {name} {
    if {![info exists ::env($name)]} {
        error "model: $name is not set; run this through signoff"
    }
    return $::env($name)
}

# Run one deck of sim/model in the run folder
# ngspice keeps going after many errors, so its log is searched as signoff searches its own.
proc bench::spice {folder name} {
    set header [bench::environment SIGNOFF_HEADER]
    set netlist [bench::environment SIGNOFF_NETLIST]
    bench::environment SPICE_USERINIT_DIR
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel "SULCA model block run, $name"
    puts $channel ".include \"$header\""
    puts $channel ".include \"$netlist\""
    puts $channel ".include \"[file join $::root sim model $name.spice]\""
    puts $channel ".end"
    close $channel
    bench::ngspice $folder $name
}

proc bench::ngspice {folder name} {
    bench::progress "ngspice $name"
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.sp >& $log} message]
    cd $here
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set pattern {^\s*((Error|ERROR|Fatal|FATAL)\M|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid|^Undefined parameter|Unable to open|no such vector|cannot open}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            error "model: ngspice $name failed: [string trim $line]; see $log"
        }
    }
    if {$status} {
        error "model: ngspice $name exited with an error: $message; see $log"
    }
}

# Core network, reset pedestal and buffers from the block runs
# Returns a dict of the model's parameters and a dict of figures to print.
proc bench::parameters {folder} {
    set runs [dict create]
    foreach name [concat base $network::bits $network::nodes] {
        dict set runs $name [network::read_point [file join $folder core_$name.dat]]
    }
    set core [network::solve_core $runs]

    # output buffer input load at mid-range
    set loads {}
    foreach level {0.2 0.5 0.8} {
        lappend loads [network::node_capacitance [network::read_point [file join $folder buffers_load_$level.dat]] v(in_dc)]
    }
    set load [lindex $loads 1]
    set array [network::array_parameters $core $load]
    set parameters [dict get $array parameters]

    # reset pedestal against the settled VBOT, scaled onto vtop with its load
    set reset [measure::read_table [file join $folder core_reset.dat]]
    set times [measure::column $reset time]
    set step [lmap top [measure::column $reset v(vtop)] bottom [measure::column $reset v(vbot)] {expr {$top - $bottom}}]
    set alone [network::real [network::inverse [network::complex [dict get $core matrix]]]]
    set pedestal [expr {[measure::average $times $step 380e-9 400e-9]
                        * [lindex [dict get $array response] 0 0] / [lindex $alone 0 0]}]
    dict set parameters pedestal $pedestal

    # output buffer DC transfer
    set transfer [measure::read_table [file join $folder buffers_dc.dat]]
    set inputs [measure::column $transfer v(in_dc)]
    set outputs [measure::column $transfer v(out_dc)]
    dict set parameters buf_points [llength $inputs]
    set index 0
    foreach input $inputs output $outputs {
        dict set parameters buf_in$index $input
        dict set parameters buf_out$index $output
        incr index
    }

    # output buffer steps: slew from 20 to 80 percent, tail from 10 mV to 1 mV
    set steps [measure::read_table [file join $folder buffers_step.dat]]
    set times [measure::column $steps time]
    set out [measure::column $steps v(out_step)]
    set low [measure::average $times $out 0 19e-9]
    set high [measure::average $times $out 100e-9 119e-9]
    set settled_low [measure::average $times $out 280e-9 299e-9]
    dict set parameters buf_slew_rise [measure::slew_rate $times $out 20e-9 $low $high]
    dict set parameters buf_slew_fall [measure::slew_rate $times $out 120e-9 $high $settled_low]
    lassign [bench::window $times $out 20e-9 119e-9] rise_times rise_values
    lassign [bench::window $times $out 120e-9 299e-9] fall_times fall_values
    set rise_tau [network::tail_constant $rise_times $rise_values 20e-9 $high 10e-3 1e-3]
    set fall_tau [network::tail_constant $fall_times $fall_values 120e-9 $settled_low 10e-3 1e-3]
    dict set parameters buf_tau [expr {0.5 * ($rise_tau + $fall_tau)}]

    # reference dip and recovery, and the VBOT tap
    set vref [measure::column $steps v(vref)]
    lassign [network::dip_recovery $times $vref 200e-9 299e-9] dip recovery level
    set vbot [measure::value_at $times [measure::column $steps v(vbot)] 199e-9]
    dict set parameters vref $level
    dict set parameters vbot_tap [expr {$vbot / $level}]
    dict set parameters ref_dip [expr {$dip / $bench::charge}]
    dict set parameters ref_tau $recovery

    # figures of the block runs
    set gain 0.0
    dict for {bit weight} [dict get $array weights] { set gain [expr {$gain + $weight}] }
    set figures [dict create \
        array_gain [expr {$gain * 1024.0 / 1023.0}] \
        catt1_ff [expr {1e15 * [dict get $parameters cap_att1]}] \
        catt2_ff [expr {1e15 * [dict get $parameters cap_att2]}] \
        vtop_parasitic_ff [expr {1e15 * [dict get $parameters cap_top]}] \
        va1_parasitic_ff [expr {1e15 * [dict get $parameters cap_va1]}] \
        outbuf_load_ff [expr {1e15 * $load}] \
        outbuf_load_spread_ff [expr {1e15 * ([tcl::mathfunc::max {*}$loads] - [tcl::mathfunc::min {*}$loads])}] \
        network_asymmetry_ff [expr {1e15 * [dict get $core asymmetry]}] \
        pedestal_mv [expr {1e3 * $pedestal}] \
        vref_v $level \
        vbot_v $vbot \
        ref_dip_mv_per_pc [expr {1e-9 * $dip / $bench::charge}] \
        ref_tau_ns [expr {1e9 * $recovery}] \
        outbuf_slew_v_per_us [expr {1e-6 * min([dict get $parameters buf_slew_rise], [dict get $parameters buf_slew_fall])}] \
        outbuf_tau_ns [expr {1e9 * [dict get $parameters buf_tau]}] \
        outbuf_offset_mv [expr {1e3 * ([measure::value_at $inputs $outputs 0.5] - 0.5)}]]
    return [list $parameters $figures]
}

# Cut a waveform to a window
proc bench::window {times values start stop} {
    set cut_times {}
    set cut_values {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            lappend cut_times $time
            lappend cut_values $value
        }
    }
    return [list $cut_times $cut_values]
}

proc bench::write_parameters {path parameters} {
    set channel [open $path w]
    dict for {name value} $parameters {
        puts $channel [format "%s %.12e" $name $value]
    }
    close $channel
}

# Simulate the blocks and write the model's parameter file
proc bench::characterise {folder} {
    bench::spice $folder core
    bench::spice $folder buffers
    lassign [bench::parameters $folder] parameters figures
    bench::write_parameters [file join $folder model.params] $parameters
    return $figures
}

# Decoded pins of a code: thermometer units, mid and lsb
proc bench::pins {code} {
    if {$code < 0 || $code > 1023 || $code != int($code)} {
        error "model: code $code is outside 0 to 1023"
    }
    return [list [expr {(1 << ($code >> 6)) - 1}] [expr {($code >> 3) & 7}] [expr {$code & 7}]]
}

# Stimulus of a code sequence after wake-up: one code per period, each sampled at the end of its period
# Returns the sample times in ns.
proc bench::write_sequence {path codes {preroll {}}} {
    set channel [open $path w]
    puts $channel [format "drive %.4f 1 1 0 0 0" $bench::wake_ns]
    puts $channel [format "drive %.4f 1 0 0 0 0" $bench::open_ns]
    set time $bench::start_ns
    set samples {}
    foreach code $preroll {
        puts $channel [format "drive %.4f 1 0 %d %d %d" $time {*}[bench::pins $code]]
        set time [expr {$time + $bench::period}]
    }
    foreach code $codes {
        puts $channel [format "drive %.4f 1 0 %d %d %d" $time {*}[bench::pins $code]]
        set time [expr {$time + $bench::period}]
        set sample [expr {$time - 0.01}]
        puts $channel [format "sample %.4f" $sample]
        lappend samples $sample
    }
    close $channel
    return $samples
}

# Compile and run the model on a stimulus, returning the sampled values
proc bench::run_model {folder name} {
    set vvp [file join $folder model.vvp]
    bench::progress "compiling the model"
    exec iverilog -g2012 -Wall -o $vvp [file join $::root model sulca_model.sv] [file join $::root model sulca_model_tb.sv]
    bench::progress "running the model on $name"
    set samples [file join $folder $name.samples]
    file delete $samples
    set output [exec vvp -n $vvp +sulca_params=[file join $folder model.params] \
        +stimulus=[file join $folder $name.stimulus] +samples=$samples 2>@1]
    if {[string first "sulca_model: parameters from" $output] < 0} {
        error "model: the model did not read its parameter file: $output"
    }
    return [spectrum::read_record $samples]
}

# Codes of a coherent tone
proc bench::tone {count cycles dbfs} {
    set pi [expr {acos(-1.0)}]
    set amplitude [expr {511.5 * 10.0 ** ($dbfs / 20.0)}]
    set codes {}
    for {set index 0} {$index < $count} {incr index} {
        set code [expr {int(round(511.5 + $amplitude * sin(2.0 * $pi * $cycles * $index / $count)))}]
        lappend codes [expr {min(1023, max(0, $code))}]
    }
    return $codes
}

# SFDR of the model at one tone, printed under names ending in suffix
proc bench::sfdr {folder cycles {suffix ""}} {
    set codes [bench::tone $bench::record $cycles $bench::tone_dbfs]
    set name tone$cycles
    bench::write_sequence [file join $folder $name.stimulus] $codes [lrange $codes end-255 end]
    set values [bench::run_model $folder $name]
    if {[llength $values] != $bench::record} {
        error "model: $name gave [llength $values] samples, expected $bench::record"
    }
    set result [spectrum::sfdr $values $cycles]
    set full_scale [expr {511.5 * $bench::lsb}]
    measure::report sfdr${suffix}_dbc [dict get $result sfdr_dbc]
    measure::report spur${suffix}_bin [dict get $result spur_bin]
    measure::report tone${suffix}_dbfs [expr {20.0 * log10([dict get $result tone_amplitude] / $full_scale)}]
    measure::report tone${suffix}_mhz [expr {$cycles / ($bench::record * $bench::period * 1e-3)}]
    return [dict get $result sfdr_dbc]
}

# Static level of every code, each held 200 ns, with INL against the endpoint line and DNL
proc bench::linearity {folder} {
    set codes {}
    for {set code 0} {$code < 1024} {incr code} { lappend codes $code }
    set saved $bench::period
    set bench::period 200.0
    bench::write_sequence [file join $folder linearity.stimulus] $codes
    set bench::period $saved
    set levels [bench::run_model $folder linearity]
    if {[llength $levels] != 1024} {
        error "model: linearity gave [llength $levels] levels, expected 1024"
    }
    set step [expr {([lindex $levels 1023] - [lindex $levels 0]) / 1023.0}]
    set channel [open [file join $folder linearity.txt] w]
    puts $channel "code level_v inl_lsb dnl_lsb"
    set inl_worst 0.0
    set dnl_worst 0.0
    set inl_code 0
    set dnl_code 0
    for {set code 0} {$code < 1024} {incr code} {
        set level [lindex $levels $code]
        set inl [expr {($level - [lindex $levels 0]) / $step - $code}]
        set dnl [expr {$code == 0 ? 0.0 : ($level - [lindex $levels [expr {$code - 1}]]) / $step - 1.0}]
        puts $channel [format "%d %.9f %.5f %.5f" $code $level $inl $dnl]
        if {abs($inl) > abs($inl_worst)} { set inl_worst $inl; set inl_code $code }
        if {abs($dnl) > abs($dnl_worst)} { set dnl_worst $dnl; set dnl_code $code }
    }
    close $channel
    measure::report inl_lsb [expr {abs($inl_worst)}]
    measure::report inl_code $inl_code
    measure::report dnl_lsb [expr {abs($dnl_worst)}]
    measure::report dnl_code $dnl_code
}

proc bench::pin_names {} {
    set names {aen arst}
    for {set unit 0} {$unit < 15} {incr unit} { lappend names therm$unit }
    foreach group {mid lsb} {
        for {set bit 0} {$bit < 3} {incr bit} { lappend names $group$bit }
    }
    return $names
}

# Decoded pin events of the transistor run, as model stimulus rows
# Each pin switches where it crosses half the supply, and every crossing gives a row, moved on
# by the lead. The first row holds the pins at time 0.
proc bench::pin_events {table threshold {lead_ns 0.0}} {
    set times [measure::column $table time]
    set events {}
    set state [dict create]
    foreach name [bench::pin_names] {
        set values [measure::column $table v($name)]
        set level [expr {[lindex $values 0] > $threshold}]
        dict set state $name $level
        set previous_time [lindex $times 0]
        set previous_value [lindex $values 0]
        foreach time [lrange $times 1 end] value [lrange $values 1 end] {
            set now [expr {$value > $threshold}]
            if {$now != $level} {
                set crossing [expr {$previous_time + ($threshold - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
                lappend events [list $crossing $name $now]
                set level $now
            }
            set previous_time $time
            set previous_value $value
        }
    }
    set rows [list [bench::pin_row 0.0 $state]]
    foreach event [lsort -real -index 0 $events] {
        lassign $event time name level
        dict set state $name $level
        lappend rows [bench::pin_row [expr {1e9 * $time + $lead_ns}] $state]
    }
    return $rows
}

proc bench::pin_row {time_ns state} {
    set therm 0
    for {set unit 0} {$unit < 15} {incr unit} {
        set therm [expr {$therm | ([dict get $state therm$unit] << $unit)}]
    }
    set mid [expr {[dict get $state mid0] | [dict get $state mid1] << 1 | [dict get $state mid2] << 2}]
    set lsb [expr {[dict get $state lsb0] | [dict get $state lsb1] << 1 | [dict get $state lsb2] << 2}]
    return [format "drive %.4f %d %d %d %d %d" $time_ns [dict get $state aen] [dict get $state arst] $therm $mid $lsb]
}

# Settled levels of the agreement run, each read 1 ns before the next code arrives
# Returns the codes, the levels and the sample times of the sequence, without the row that
# releases the reset.
proc bench::agree_levels {table schedule} {
    set times [measure::column $table time]
    set out [measure::column $table v(out)]
    set starts [measure::open_codes $schedule]
    if {[llength $starts] < 4} {
        error "model: the agreement schedule has no code after the release"
    }
    set first [lindex $starts 2]
    set codes {}
    set levels {}
    foreach {code start level} [measure::levels $starts $times $out $bench::guard $first] {
        lappend codes $code
        lappend levels $level
    }
    set samples {}
    foreach {time code} [lrange $starts 4 end] {
        lappend samples [expr {$time - $bench::guard}]
    }
    if {[llength $codes] != $bench::agree_count} {
        error "model: the agreement run has [llength $codes] levels, expected $bench::agree_count"
    }
    return [list $codes $levels $samples]
}

# Model stimulus: the pins and the sample instants of the transistor run, in time order
proc bench::replay {pin_rows samples lead_ns} {
    set rows {}
    foreach row $pin_rows { lappend rows [list [lindex $row 1] $row] }
    foreach time $samples {
        set time_ns [expr {1e9 * $time + $lead_ns}]
        lappend rows [list $time_ns [format "sample %.4f" $time_ns]]
    }
    return [lmap row [lsort -real -index 0 $rows] { lindex $row 1 }]
}

# Worst and mean difference of the model from the transistors, in LSB
proc bench::differences {codes levels values} {
    if {[llength $values] != [llength $levels] || [llength $codes] != [llength $levels]} {
        error "model: [llength $values] model levels against [llength $levels] transistor levels"
    }
    set worst 0.0
    set worst_code [lindex $codes 0]
    set sum 0.0
    set rows {}
    foreach code $codes level $levels value $values {
        set difference [expr {($value - $level) / $bench::lsb}]
        lappend rows [list $code $level $value $difference]
        set sum [expr {$sum + $difference}]
        if {abs($difference) > abs($worst)} {
            set worst $difference
            set worst_code $code
        }
    }
    return [dict create worst [expr {abs($worst)}] code $worst_code mean [expr {$sum / [llength $codes]}] rows $rows]
}

# Worst difference of settled levels between the transistors and the model
proc bench::agree {folder} {
    bench::spice $folder agree
    bench::compare $folder
}

proc bench::compare {folder} {
    set table [measure::read_table [file join $folder agree.dat]]
    set schedule [measure::read_drive [file join $::root sim stimuli agree.vec]]
    lassign [bench::agree_levels $table $schedule] codes levels samples
    set threshold [expr {0.5 * [bench::environment SIGNOFF_VDD]}]
    set pins [bench::pin_events $table $threshold $bench::lead_ns]

    set channel [open [file join $folder agree.stimulus] w]
    puts $channel [join [bench::replay $pins $samples $bench::lead_ns] \n]
    close $channel
    set values [bench::run_model $folder agree]

    set result [bench::differences $codes $levels $values]
    set channel [open [file join $folder agree.txt] w]
    puts $channel "code transistors_v model_v difference_lsb"
    foreach row [dict get $result rows] {
        puts $channel [format "%d %.9f %.9f %.4f" {*}$row]
    }
    close $channel
    measure::report agree_lsb [dict get $result worst]
    measure::report agree_code [dict get $result code]
    measure::report agree_mean_lsb [dict get $result mean]
}

proc bench::main {arguments} {
    lassign $arguments task folder
    if {$folder eq ""} { set folder [bench::environment SIGNOFF_DIR] }
    set folder [file normalize $folder]
    switch -- $task {
        sfdr {
            set figures [bench::characterise $folder]
            bench::sfdr $folder $bench::cycles
        }
        agree {
            set figures [bench::characterise $folder]
            bench::agree $folder
        }
        linearity {
            set figures [bench::characterise $folder]
            bench::linearity $folder
            bench::sfdr $folder $bench::cycles
        }
        tones {
            set figures [bench::characterise $folder]
            set worst 1e9
            foreach cycles {21 51 103 205 307 409 819 1229 1637 2047} {
                set worst [expr {min($worst, [bench::sfdr $folder $cycles _$cycles])}]
            }
            measure::report sfdr_worst_dbc $worst
        }
        parameters {
            lassign [bench::parameters $folder] parameters figures
            bench::write_parameters [file join $folder model.params] $parameters
        }
        default {
            error "model: unknown task '$task'"
        }
    }
    dict for {name value} $figures { measure::report $name $value }
}

# Run as a script, or only define the procedures when sourced by the tests
if {[file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

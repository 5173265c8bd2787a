# SULCA bench figures
# Usage: tclsh sim/figures.tcl BENCH [FOLDER]; FOLDER defaults to $SIGNOFF_DIR.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]

namespace eval figures {
    variable lsb [expr {0.6 / 1024.0}]
    variable bottom 0.2
    variable span 0.6

    # An output counts as live within 30 mV (5 % of the span) of its code's level, well
    # outside the untrimmed level error, and a settle step must cover 90 % of its nominal swing.
    variable live_band 0.03
    variable least_swing 0.9
}

# Ideal output level of a code
proc figures::ideal {code} {
    return [expr {$figures::bottom + $code * $figures::span / 1024.0}]
}

# Load a bench table and its clock edges
proc figures::load {folder name} {
    set table [measure::read_table [file join $folder $name.dat]]
    set times [measure::column $table time]
    return [list $table $times]
}

# Average current of each rail over a window, as magnitudes
proc figures::rails {table times start stop} {
    set currents {}
    foreach column {i(vsupply12) i(vsupply33)} {
        lappend currents [expr {abs([measure::average $times [measure::column $table $column] $start $stop])}]
    }
    return $currents
}

proc figures::edges {table times} {
    return [measure::rising_edges $times [measure::column $table v(clk)] [expr {0.5 * [figures::supply]}]]
}

proc figures::supply {} {
    if {![info exists ::env(SIGNOFF_VDD)]} {
        error "figures: SIGNOFF_VDD is not set"
    }
    return $::env(SIGNOFF_VDD)
}

proc figures::supply33 {} {
    if {![info exists ::env(SIGNOFF_VDDH)]} {
        error "figures: SIGNOFF_VDDH is not set"
    }
    return $::env(SIGNOFF_VDDH)
}

proc figures::schedule {name} {
    return [measure::read_codes [file join $::root sim stimuli $name.vec]]
}

proc figures::drive {name} {
    return [measure::open_codes [measure::read_drive [file join $::root sim stimuli $name.vec]]]
}

# Cut a waveform to a window
proc figures::window {times values start stop} {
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

# Static levels of a code sequence
proc figures::function {folder} {
    lassign [figures::load $folder function] table times
    set out [measure::column $table v(out)]
    set levels [measure::settled_levels [figures::schedule function] [figures::edges $table $times] $times $out 1e-9 5.0e-6]

    set codes {}
    set values {}
    set ends {}
    foreach {code start level} $levels {
        lappend codes $code
        lappend values $level
        if {$code == 0 || $code == 1023} { dict lappend ends $code $level }
    }
    if {[llength $codes] != 32} {
        error "figures: function sequence has [llength $codes] levels, expected 32"
    }
    measure::report line_error_lsb [measure::endpoint_error $codes $values]
    measure::report level_error_mv [expr {1e3 * [measure::ideal_error $codes $values $figures::bottom $figures::span]}]
    measure::report code0_mv [expr {1e3 * [lindex [dict get $ends 0] 0]}]
    measure::report code1023_mv [expr {1e3 * [lindex [dict get $ends 1023] 0]}]
}

# Settling of full-scale and mid-scale steps
# After the reset opens on code 0, the sequence is 1023, 0, 512, 1023, 512, each timed from
# its vector edge, and a last code closes it.
proc figures::settle {folder} {
    lassign [figures::load $folder settle] table times
    set out [measure::column $table v(out)]
    set vref [measure::column $table v(xdac.vref)]

    set drive [figures::drive settle]
    set starts {}
    set codes {}
    set previous [lindex $drive 1]
    foreach {time code} [lrange $drive 2 end] {
        lappend starts $time
        lappend codes [list $previous $code]
        set previous $code
    }
    if {[llength $starts] != 6} {
        error "figures: settle sequence has [llength $starts] steps, expected 6"
    }

    set settles {}
    set slews {}
    set dip 0.0
    for {set index 0} {$index < [llength $starts] - 1} {incr index} {
        set start [lindex $starts $index]
        set stop [expr {[lindex $starts [expr {$index + 1}]] - 1e-9}]
        set final [measure::average $times $out [expr {$stop - 20e-9}] $stop]
        lassign [figures::window $times $out $start $stop] step_times step_values

        # check the step moved, since a dead output settles at once
        lassign [lindex $codes $index] from to
        set initial [measure::average $times $out [expr {$start - 21e-9}] [expr {$start - 1e-9}]]
        set nominal [expr {$figures::span * ($to - $from) / 1024.0}]
        measure::check_swing [format "settle step %d to %d at %.2f us" $from $to [expr {1e6 * $start}]] $initial $final $nominal $figures::least_swing

        lappend settles [measure::settle_time $step_times $step_values $start $final [expr {0.5 * $figures::lsb}]]
        if {$index < 2} {
            lappend slews [measure::slew_rate $times $out $start $initial $final]
        }

        # reference dip below its level before the step
        set before [measure::value_at $times $vref [expr {$start - 1e-9}]]
        lassign [figures::window $times $vref $start [expr {$start + 40e-9}]] dip_times dip_values
        foreach value $dip_values {
            set dip [expr {max($dip, $before - $value)}]
        }
    }
    lassign $settles rising falling mid_up mid_to_full mid_down

    measure::report settle_ns [expr {1e9 * max($rising, $falling)}]
    measure::report rise_ns [expr {1e9 * $rising}]
    measure::report fall_ns [expr {1e9 * $falling}]
    measure::report mid_up_ns [expr {1e9 * $mid_up}]
    measure::report mid_to_full_ns [expr {1e9 * $mid_to_full}]
    measure::report mid_down_ns [expr {1e9 * $mid_down}]
    measure::report vref_dip_mv [expr {1e3 * $dip}]
    measure::report slew_v_per_us [expr {1e-6 * min([lindex $slews 0], [lindex $slews 1])}]
}

# Major-carry DNL and end levels at the output
proc figures::dnl {folder} {
    set by_code [figures::carry_levels $folder dnl v(out)]
    set codes {0 1023}
    set levels [lmap code $codes {dict get $by_code $code}]
    measure::report level_error_mv [expr {1e3 * [measure::ideal_error $codes $levels $figures::bottom $figures::span]}]
}

# Major-carry DNL at the top plate of the core alone
proc figures::carry {folder} {
    figures::carry_levels $folder carry v(vtop)
}

proc figures::carry_levels {folder name column} {
    lassign [figures::load $folder $name] table times
    set out [measure::column $table $column]
    set levels [measure::levels [figures::drive $name] $times $out 1e-9 0.3e-6]
    set by_code [dict create]
    foreach {code start level} $levels { dict set by_code $code $level }
    lassign [measure::carry_dnl $by_code] worst errors
    measure::report carry_dnl_lsb $worst
    set segment 0
    foreach error $errors {
        incr segment
        measure::report carry${segment}_lsb $error
    }
    return $by_code
}

# Tone amplitude at the output for two static codes
proc figures::spur {folder name frequency} {
    lassign [figures::load $folder $name] table times
    set out [measure::column $table v(out)]
    set worst 0.0
    foreach {label start} {512 0.4e-6 1023 2.6e-6} {
        set periods [expr {int(round(2.0e-6 * $frequency))}]

        # remove the window's mean before the lock-in
        # The trapezoid rule leaks the 0.5 to 0.8 V level into the tone wherever the time step
        # changes in the window, as at the short last step of a run that ends with the window.
        set stop [expr {$start + $periods / double($frequency)}]
        set mean [measure::average $times $out $start $stop]
        set tone [lmap value $out {expr {$value - $mean}}]
        set amplitude [measure::lockin $times $tone $frequency $start $periods]
        measure::report spur_code${label}_mv [expr {1e3 * $amplitude}]
        set worst [expr {max($worst, $amplitude)}]
    }
    measure::report spur_mv [expr {1e3 * $worst}]
}

# Code-1023 level at one time against the level at a later one, in LSB
# Both must sit at the code's level, since a dead output gives two equal samples.
proc figures::level_change {times out early late} {
    set expected [figures::ideal 1023]
    set early_level [measure::value_at $times $out $early]
    set late_level [measure::value_at $times $out $late]
    measure::check_level [format "out at %.2f us" [expr {1e6 * $early}]] $early_level $expected $figures::live_band
    measure::check_level [format "out at %.2f us" [expr {1e6 * $late}]] $late_level $expected $figures::live_band
    return [expr {($late_level - $early_level) / $figures::lsb}]
}

# Level 5 us after release against the level after a later line reset
proc figures::wakeup {folder} {
    lassign [figures::load $folder wakeup] table times
    set out [measure::column $table v(out)]
    set arst [measure::column $table v(arst)]
    set vbot [measure::column $table v(xdac.vbot)]
    measure::report error_lsb [expr {abs([figures::level_change $times $out 5.5e-6 6.5e-6])}]

    # reference bottom when the wake-up reset opens
    set opening [measure::crossing $times [lmap value $arst {expr {-$value}}] [expr {-0.5 * [figures::supply]}] 1.0e-6]
    set vbot_open [measure::value_at $times $vbot $opening]
    set vbot_final [measure::value_at $times $vbot 6.5e-6]
    measure::report vbot_error_mv [expr {1e3 * abs($vbot_open - $vbot_final)}]

    # both rails asleep again from 0.5 us after pd rises at 6.6 us
    # The window needs VREF gone, so a buffer left driving it in sleep stops the figure.
    set vref [measure::column $table v(xdac.vref)]
    measure::check_level "VREF asleep" [measure::highest $times $vref 7.1e-6 7.5e-6] 0.0 1e-3
    lassign [figures::rails $table $times 7.1e-6 7.5e-6] sleep12 sleep33
    measure::report sleep_ua [expr {1e6 * ($sleep12 + $sleep33)}]
}

# Output drift over 10 us after a reset
# The reset opens at 0.2 us and code 1023 arrives at 0.3 us.
proc figures::drift {folder} {
    lassign [figures::load $folder drift] table times
    set out [measure::column $table v(out)]
    set vtop [measure::column $table v(xdac.vtop)]
    set start 0.6e-6
    set stop [expr {$start + 10e-6}]
    measure::report drift_lsb [expr {abs([figures::level_change $times $out $start $stop])}]
    set slope [expr {([measure::value_at $times $vtop $stop] - [measure::value_at $times $vtop $start]) / 10e-6}]
    measure::report vtop_slope_v_per_s $slope

    # off current of the reset switches into vtop, va1 weighing 1/8 and va2 1/64
    set off 0.0
    foreach column {reset_vtop reset_va1 reset_va2} weight {1.0 0.125 0.015625} {
        set off [expr {$off + $weight * [measure::average $times [measure::column $table $column] $start $stop]}]
    }
    measure::report off_pa [expr {1e12 * abs($off)}]
}

# Average power of the macro and its logic while every bit toggles
# The window holds eight whole periods of the 0, 1023 pattern. The logic's power is read from
# logic_power.log, which flow/logic_power.tcl writes from the routed netlist.
proc figures::power {folder} {
    lassign [figures::load $folder power] table times
    lassign [figures::rails $table $times 0.4e-6 1.2e-6] current12 current33
    set logic [figures::logic_power [file join $folder logic_power.log]]
    set power [expr {[figures::supply] * $current12 + [figures::supply33] * $current33 + $logic}]
    measure::report active_mw [expr {1e3 * $power}]
    measure::report supply12_ua [expr {1e6 * $current12}]
    measure::report supply33_ua [expr {1e6 * $current33}]
    measure::report logic_uw [expr {1e6 * $logic}]
}

# Logic power in watts from the report of flow/logic_power.tcl
proc figures::logic_power {path} {
    if {![file readable $path]} {
        error "figures: no logic power report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [regexp -all -line -inline {^logic_power_w = (.*)$} $text]
    if {[llength $found] != 2} {
        error "figures: $path holds [expr {[llength $found] / 2}] logic_power_w lines, expected 1"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || $value <= 0.0} {
        error "figures: logic power '$value' in $path is not a positive number"
    }
    return $value
}

# Output noise estimate with the reset kT/C of the top plate
proc figures::noise {folder} {
    set spectrum [measure::read_table [file join $folder noise.dat]]
    set frequencies [measure::column $spectrum frequency]
    set density [measure::column $spectrum onoise_spectrum]
    set chain [measure::spectrum_rms $frequencies $density 1e3 10e6]

    # top plate from its impedance at 1 MHz
    set impedance [measure::read_table [file join $folder vtop.dat]]
    set magnitude [measure::value_at [measure::column $impedance frequency] [measure::column $impedance zvtop] 1e6]
    set capacitance [expr {1.0 / (2.0 * acos(-1.0) * 1e6 * $magnitude)}]
    if {![info exists ::env(SIGNOFF_TEMP)]} {
        error "figures: SIGNOFF_TEMP is not set"
    }
    set reset [measure::ktc_noise [expr {$::env(SIGNOFF_TEMP) + 273.15}] $capacitance]

    measure::report noise_uvrms [expr {1e6 * hypot($chain, $reset)}]
    measure::report chain_uvrms [expr {1e6 * $chain}]
    measure::report ktc_uvrms [expr {1e6 * $reset}]
    measure::report vtop_pf [expr {1e12 * $capacitance}]
}

# Loop margins of both buffers
proc figures::stability {folder} {
    set loops [measure::read_table [file join $folder loop.dat]]
    set frequencies [measure::column $loops frequency]
    lassign [measure::loop_margin $frequencies [measure::column $loops ref_re] [measure::column $loops ref_im]] ref_unity ref_margin
    foreach end {low high} {
        set real($end) [measure::column $loops ${end}_re]
        set imaginary($end) [measure::column $loops ${end}_im]
    }
    lassign [measure::loop_margin $frequencies $real(low) $imaginary(low)] low_unity low_margin
    lassign [measure::loop_margin $frequencies $real(high) $imaginary(high)] high_unity high_margin

    measure::report refbuf_pm_deg $ref_margin
    measure::report refbuf_ugf_mhz [expr {1e-6 * $ref_unity}]
    measure::report outbuf_pm_deg [expr {min($low_margin, $high_margin)}]
    measure::report outbuf_gbw_mhz [expr {1e-6 * min($low_unity, $high_unity)}]

    # output loop gain at 1 kHz at both ends of the range
    measure::report outbuf_gain_low_db [measure::gain_db $frequencies $real(low) $imaginary(low) 1e3]
    measure::report outbuf_gain_high_db [measure::gain_db $frequencies $real(high) $imaginary(high) 1e3]
}

# Bias start-up after a supply ramp and after a power-down release
proc figures::startup {folder} {
    set table [measure::read_table [file join $folder startup.dat]]
    set times [measure::column $table time]
    set worst 0.0
    foreach column {i(vsense_out) i(vsense_ref)} {
        set current [measure::column $table $column]
        foreach {event settled} {0.0 2.9e-6 5.0e-6 6.9e-6} {
            set final [measure::value_at $times $current $settled]
            if {abs($final) < 1e-6} {
                error "figures: bias current $column is [expr {abs($final) * 1e6}] uA at $settled s"
            }
            lassign [figures::window $times $current $event $settled] event_times event_values
            set start [measure::settle_time $event_times $event_values $event $final [expr {0.05 * abs($final)}]]
            set worst [expr {max($worst, $start)}]
        }
    }
    measure::report start_us [expr {1e6 * $worst}]
    measure::report ibout_ua [expr {1e6 * abs([measure::value_at $times [measure::column $table i(vsense_out)] 6.9e-6])}]
}

# Current of both rails asleep, clock and code running
proc figures::pdcurrent {folder} {
    lassign [figures::load $folder pdcurrent] table times
    lassign [figures::rails $table $times 0.5e-6 1.5e-6] current12 current33
    measure::report pd_ua [expr {1e6 * ($current12 + $current33)}]
    measure::report pd12_ua [expr {1e6 * $current12}]
    measure::report pd33_ua [expr {1e6 * $current33}]
}

# Supply sequencing with vdd33 first
# vdd33 is up at 10 us, vdd12 ramps from 20 us to 22 us with pd following it, and the run ends at 32 us.
proc figures::seq33 {folder} {
    lassign [figures::load $folder seq33] table times
    set current [lmap value [measure::column $table i(vsupply33)] {expr {-$value}}]
    set vdd12 [measure::column $table v(vdd12)]
    set vdd33 [measure::column $table v(vdd33)]
    set gate [measure::column $table v(xdac.xcore.xreset_rg)]
    set out [measure::column $table v(out)]
    set first [lindex $times 0]
    set last [lindex $times end]

    # check the rails in each window
    measure::check_level "vdd12 before its ramp" [measure::highest $times $vdd12 15e-6 20e-6] 0.0 0.01
    measure::check_level "vdd33 with vdd12 at 0" [measure::value_at $times $vdd33 15e-6] [figures::supply33] 0.05
    measure::check_level "vdd12 after its ramp" [measure::value_at $times $vdd12 27e-6] [figures::supply] 0.05

    # read the vdd33 current alone, through the vdd12 ramp and asleep
    measure::report off33_ua [expr {1e6 * abs([measure::average $times $current 15e-6 20e-6])}]
    measure::report ramp33_peak_ua [expr {1e6 * [measure::highest $times $current 20e-6 22e-6]}]
    measure::report asleep33_ua [expr {1e6 * abs([measure::average $times $current 27e-6 32e-6])}]

    # take the reset gate's drop below vdd33 and out at their worst over both ramps
    set drop [lmap rail $vdd33 level $gate {expr {$rail - $level}}]
    measure::report reset_gate_drop_v [measure::highest $times $drop $first $last]
    measure::report out_peak_mv [expr {1e3 * [measure::highest $times $out $first $last]}]
}

# Supply sequencing with vdd12 first
# vdd33 is up at 5.5 us, pd is released at 7 us and line_sync falls at 12.35 us.
proc figures::seq12 {folder} {
    lassign [figures::load $folder seq12] table times
    set current [lmap value [measure::column $table i(vsupply33)] {expr {-$value}}]
    set out [measure::column $table v(out)]
    measure::check_level "vdd33 before release" [measure::value_at $times [measure::column $table v(vdd33)] 6e-6] [figures::supply33] 0.05

    # check the logic held the macro asleep as vdd33 came up
    measure::check_level "arst as vdd33 ramps" [measure::value_at $times [measure::column $table v(arst)] 4e-6] [figures::supply] 0.05
    measure::check_level "aen as vdd33 ramps" [measure::value_at $times [measure::column $table v(aen)] 4e-6] 0.0 0.05

    # compare the level 5 us after release with the level after the line reset
    measure::report error_lsb [expr {abs([figures::level_change $times $out 12e-6 13e-6])}]
    measure::report asleep33_ua [expr {1e6 * abs([measure::average $times $current 6e-6 7e-6])}]
}

# Run one bench's figures
proc figures::main {arguments} {
    lassign $arguments bench folder
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "figures: no folder given and SIGNOFF_DIR is not set"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    switch -- $bench {
        function { figures::function $folder }
        settle   { figures::settle $folder }
        dnl      { figures::dnl $folder }
        carry    { figures::carry $folder }
        spur12   { figures::spur $folder spur12 5e6 }
        spur33   { figures::spur $folder spur33 1e6 }
        wakeup   { figures::wakeup $folder }
        drift    { figures::drift $folder }
        power    { figures::power $folder }
        noise    { figures::noise $folder }
        stability { figures::stability $folder }
        startup  { figures::startup $folder }
        pdcurrent { figures::pdcurrent $folder }
        seq33    { figures::seq33 $folder }
        seq12    { figures::seq12 $folder }
        default  { error "figures: unknown bench '$bench'" }
    }
}

if {[catch {figures::main $argv} message]} {
    puts stderr $message
    exit 1
}

# SULCA measurements
package require Tcl 8.6

namespace eval measure {
    namespace export *
}

# Read an ngspice wrdata table
# The file must carry a header (set wr_vecnames) and one scale column (set wr_singlescale).
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no table at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    set rows 0
    set columns [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {$names eq {}} {
            set names [regsub -all {\s+} $line " "]
            set names [split $names " "]
            foreach name $names { dict set columns $name {} }
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "measure: $path row [expr {$rows + 1}] has [llength $fields] fields, header has [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field]} {
                error "measure: $path row [expr {$rows + 1}] has no number in column $name: $field"
            }
            dict lappend columns $name $field
        }
        incr rows
    }
    if {$names eq {}} {
        error "measure: $path is empty"
    }
    if {$rows < 2} {
        error "measure: $path has $rows data rows"
    }
    return $columns
}

# Fetch one column by name
proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Interpolate a waveform at one time
proc measure::value_at {times values time} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "measure: waveform has [llength $times] times and [llength $values] values"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "measure: time $time is outside [lindex $times 0] to [lindex $times end]"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Integrate a waveform between two times
proc measure::integral {times values start stop} {
    if {$stop <= $start} {
        error "measure: empty window $start to $stop"
    }
    set first [measure::value_at $times $values $start]
    set last [measure::value_at $times $values $stop]
    set sum 0.0
    set previous_time $start
    set previous_value $first
    foreach time $times value $values {
        if {$time <= $start} continue
        if {$time >= $stop} break
        set sum [expr {$sum + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    return [expr {$sum + 0.5 * ($last + $previous_value) * ($stop - $previous_time)}]
}

# Average a waveform over a window
proc measure::average {times values start stop} {
    return [expr {[measure::integral $times $values $start $stop] / ($stop - $start)}]
}

# Highest value of a waveform over a window, ends interpolated
proc measure::highest {times values start stop} {
    if {$stop <= $start} {
        error "measure: empty window $start to $stop"
    }
    set peak [expr {max([measure::value_at $times $values $start], [measure::value_at $times $values $stop])}]
    foreach time $times value $values {
        if {$time > $start && $time < $stop && $value > $peak} { set peak $value }
    }
    return $peak
}

# Fail unless a level sits within a band around the level it should have
proc measure::check_level {what value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error [format "measure: %s is %.4g V, expected %.4g V within %.3g V" $what $value $expected $tolerance]
    }
}

# Fail unless a step covers at least a share of its nominal swing, in its own direction
proc measure::check_swing {what before after nominal share} {
    if {$nominal == 0} {
        error "measure: $what has no nominal swing"
    }
    set moved [expr {$after - $before}]
    if {$moved / $nominal < $share} {
        error [format "measure: %s moves %.4g V of its nominal %.4g V" $what $moved $nominal]
    }
}

# Time from an edge to the last exit from a band
# Returns 0 when the waveform never leaves the band after the edge.
proc measure::settle_time {times values edge final tolerance} {
    if {$tolerance <= 0} {
        error "measure: tolerance must be positive"
    }
    if {$edge < [lindex $times 0] || $edge > [lindex $times end]} {
        error "measure: edge $edge is outside the waveform"
    }
    set last_out $edge
    set previous_time {}
    set previous_error {}
    foreach time $times value $values {
        if {$time < $edge} continue
        set error [expr {abs($value - $final)}]
        if {$error > $tolerance} {
            set last_out $time
        } elseif {$previous_error ne {} && $previous_error > $tolerance} {
            # interpolate the exit between the two samples
            set fraction [expr {($previous_error - $tolerance) / ($previous_error - $error)}]
            set last_out [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_error $error
    }
    if {$previous_error ne {} && $previous_error > $tolerance} {
        error "measure: waveform is still outside the band at its end"
    }
    return [expr {$last_out - $edge}]
}

# Slew rate between 20 and 80 percent of a step
proc measure::slew_rate {times values edge initial final} {
    set swing [expr {$final - $initial}]
    if {$swing == 0} {
        error "measure: step has no swing"
    }
    set low_level [expr {$initial + 0.2 * $swing}]
    set high_level [expr {$initial + 0.8 * $swing}]
    set low_time [measure::crossing $times $values $low_level $edge]
    set high_time [measure::crossing $times $values $high_level $low_time]
    return [expr {abs(0.6 * $swing) / ($high_time - $low_time)}]
}

# First crossing of a level after a time
proc measure::crossing {times values level after} {
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        if {$time < $after} continue
        if {$previous_time ne {}} {
            set below_before [expr {$previous_value < $level}]
            set below_now [expr {$value < $level}]
            if {$below_before != $below_now || $value == $level} {
                if {$value == $previous_value} { return $time }
                return [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    error "measure: no crossing of $level after $after"
}

# Amplitude of one tone by lock-in over whole periods
proc measure::lockin {times values frequency start periods} {
    if {$frequency <= 0 || $periods < 1 || $periods != int($periods)} {
        error "measure: lock-in needs a positive frequency and a whole number of periods"
    }
    set pi [expr {acos(-1.0)}]
    set stop [expr {$start + $periods / double($frequency)}]
    set cosine {}
    set sine {}
    foreach time $times value $values {
        lappend cosine [expr {$value * cos(2.0 * $pi * $frequency * $time)}]
        lappend sine [expr {$value * sin(2.0 * $pi * $frequency * $time)}]
    }
    set in_phase [measure::integral $times $cosine $start $stop]
    set quadrature [measure::integral $times $sine $start $stop]
    set duration [expr {$stop - $start}]
    return [expr {2.0 * hypot($in_phase, $quadrature) / $duration}]
}

# Unity-gain frequency and phase margin of a loop gain
# The loop gain is given as real and imaginary parts over rising frequencies.
proc measure::loop_margin {frequencies real imaginary} {
    set pi [expr {acos(-1.0)}]
    set count [llength $frequencies]
    if {$count < 2 || $count != [llength $real] || $count != [llength $imaginary]} {
        error "measure: loop gain has mismatched columns"
    }
    set previous_magnitude {}
    set previous_phase {}
    set unwrapped {}
    foreach frequency $frequencies re $real im $imaginary {
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$unwrapped ne {}} {
            while {$phase - $unwrapped > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $unwrapped < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        set unwrapped $phase
        if {$previous_magnitude ne {} && $previous_magnitude >= 1.0 && $magnitude < 1.0} {
            set fraction [expr {log($previous_magnitude) / (log($previous_magnitude) - log($magnitude))}]
            set log_frequency [expr {log($previous_frequency) + $fraction * (log($frequency) - log($previous_frequency))}]
            set crossing_phase [expr {$previous_phase + $fraction * ($phase - $previous_phase)}]
            return [list [expr {exp($log_frequency)}] [expr {180.0 + $crossing_phase}]]
        }
        set previous_frequency $frequency
        set previous_magnitude $magnitude
        set previous_phase $phase
    }
    error "measure: loop gain never falls through unity"
}

# Loop gain magnitude in dB at one frequency
# The magnitude is interpolated on log frequency between the two nearest points.
proc measure::gain_db {frequencies real imaginary frequency} {
    set count [llength $frequencies]
    if {$count < 2 || $count != [llength $real] || $count != [llength $imaginary]} {
        error "measure: loop gain has mismatched columns"
    }
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies end]} {
        error "measure: $frequency Hz is outside the loop gain"
    }
    for {set index 1} {$index < $count} {incr index} {
        set upper [lindex $frequencies $index]
        if {$upper < $frequency} continue
        set lower [lindex $frequencies [expr {$index - 1}]]
        set low_db [expr {20.0 * log10(hypot([lindex $real [expr {$index - 1}]], [lindex $imaginary [expr {$index - 1}]]))}]
        set high_db [expr {20.0 * log10(hypot([lindex $real $index], [lindex $imaginary $index]))}]
        if {$upper == $lower} { return $high_db }
        set fraction [expr {log($frequency / $lower) / log($upper / $lower)}]
        return [expr {$low_db + $fraction * ($high_db - $low_db)}]
    }
}

# Worst carry error of the major carries
# levels maps each code to its settled level; the LSB comes from codes 0 and 1023.
proc measure::carry_dnl {levels} {
    foreach code {0 1023} {
        if {![dict exists $levels $code]} {
            error "measure: no level for code $code"
        }
    }
    set lsb [expr {([dict get $levels 1023] - [dict get $levels 0]) / 1023.0}]
    if {$lsb == 0} {
        error "measure: codes 0 and 1023 give the same level"
    }
    set worst 0.0
    set errors {}
    for {set segment 1} {$segment <= 15} {incr segment} {
        set upper [expr {64 * $segment}]
        set lower [expr {$upper - 1}]
        foreach code [list $lower $upper] {
            if {![dict exists $levels $code]} {
                error "measure: no level for code $code"
            }
        }
        set dnl [expr {([dict get $levels $upper] - [dict get $levels $lower]) / $lsb - 1.0}]
        lappend errors $dnl
        if {abs($dnl) > abs($worst)} { set worst $dnl }
    }
    return [list [expr {abs($worst)}] $errors]
}

# Worst distance of levels from their endpoint line, in that line's LSB
proc measure::endpoint_error {codes levels} {
    if {[llength $codes] < 3 || [llength $codes] != [llength $levels]} {
        error "measure: endpoint line needs three or more levels"
    }
    set low_index 0
    set high_index 0
    set index 0
    foreach code $codes {
        if {$code < [lindex $codes $low_index]} { set low_index $index }
        if {$code > [lindex $codes $high_index]} { set high_index $index }
        incr index
    }
    set low_code [lindex $codes $low_index]
    set high_code [lindex $codes $high_index]
    if {$high_code == $low_code} {
        error "measure: endpoint line needs two different codes"
    }
    set low_level [lindex $levels $low_index]
    set lsb [expr {([lindex $levels $high_index] - $low_level) / double($high_code - $low_code)}]
    if {$lsb == 0} {
        error "measure: endpoint line is flat"
    }
    set worst 0.0
    foreach code $codes level $levels {
        set error [expr {abs(($level - $low_level) / $lsb - ($code - $low_code))}]
        if {$error > $worst} { set worst $error }
    }
    return $worst
}

# Worst distance of levels from the ideal transfer
proc measure::ideal_error {codes levels bottom span} {
    if {[llength $codes] < 1 || [llength $codes] != [llength $levels]} {
        error "measure: ideal error needs matching codes and levels"
    }
    set worst 0.0
    foreach code $codes level $levels {
        set error [expr {abs($level - ($bottom + $code * $span / 1024.0))}]
        if {$error > $worst} { set worst $error }
    }
    return $worst
}

# Print one figure for signoff
proc measure::report {name value} {
    if {![string is double -strict $value] || $value != $value} {
        error "measure: figure $name is not a number: $value"
    }
    puts [format "%s = %.6g" $name $value]
}

# Read a vector file of 0s and 1s columns
# Returns a time and a list of 0 and 1 for each row; times must rise.
proc measure::read_vectors {path columns} {
    if {![file readable $path]} {
        error "measure: no vector file at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set rows {}
    set row 0
    set previous_time -1.0
    foreach line $lines {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns + 1} {
            error "measure: $path row $row has [llength $fields] fields, expected [expr {$columns + 1}]"
        }
        set time [lindex $fields 0]
        if {![string is double -strict $time] || $time <= $previous_time} {
            error "measure: $path row $row has a bad time $time"
        }
        set bits {}
        foreach field [lrange $fields 1 end] {
            switch -- $field {
                0s { lappend bits 0 }
                1s { lappend bits 1 }
                default { error "measure: $path row $row has a bad bit $field" }
            }
        }
        lappend rows $time $bits
        set previous_time $time
    }
    if {[llength $rows] < 4} {
        error "measure: $path holds fewer than two rows"
    }
    return $rows
}

# Read the code bus of the logic
# Each row holds a time and code9 down to code0.
proc measure::read_codes {path} {
    set schedule {}
    foreach {time bits} [measure::read_vectors $path 10] {
        set code 0
        foreach bit $bits { set code [expr {2 * $code + $bit}] }
        lappend schedule $time $code
    }
    return $schedule
}

# Rising edges of a clock waveform
proc measure::rising_edges {times values threshold} {
    set edges {}
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        if {$previous_value ne {} && $previous_value < $threshold && $value >= $threshold} {
            lappend edges [expr {$previous_time + ($threshold - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    if {[llength $edges] < 2} {
        error "measure: clock has fewer than two rising edges"
    }
    return $edges
}

# Edge at which the array takes a code presented at a given time
# The input register samples on the first rising edge after the change and the array register on the next.
proc measure::array_edge {edges time} {
    set seen 0
    foreach edge $edges {
        if {$edge > $time} {
            incr seen
            if {$seen == 2} { return $edge }
        }
    }
    error "measure: no array edge after $time"
}

# Settled level of each code of a schedule
# Each level is the output just before the array takes the next code, so the last entry only closes the one before it.
proc measure::settled_levels {schedule edges times values guard {from 0}} {
    set starts {}
    foreach {time code} $schedule {
        lappend starts [measure::array_edge $edges $time] $code
    }
    return [measure::levels $starts $times $values $guard $from]
}

# Level of each code just before the next one starts
proc measure::levels {starts times values guard {from 0}} {
    set result {}
    set count [expr {[llength $starts] / 2}]
    for {set index 0} {$index < $count - 1} {incr index} {
        set start [lindex $starts [expr {2 * $index}]]
        if {$start < $from} continue
        set sample [expr {[lindex $starts [expr {2 * $index + 2}]] - $guard}]
        lappend result [lindex $starts [expr {2 * $index + 1}]] $start [measure::value_at $times $values $sample]
    }
    return $result
}

# Read the decoded macro pins
# Rows hold a time, aen, arst, therm14 to therm0, mid2 to mid0 and lsb2 to lsb0; the code and reset of each row are returned.
proc measure::read_drive {path} {
    set schedule {}
    set row 0
    foreach {time bits} [measure::read_vectors $path 23] {
        incr row
        set thermometer [lrange $bits 2 16]
        if {$thermometer ne [lsort -integer $thermometer]} {
            error "measure: $path row $row has a thermometer code with a gap"
        }
        set code [expr {64 * [tcl::mathop::+ {*}$thermometer]}]
        foreach bit [lrange $bits 17 22] weight {32 16 8 4 2 1} {
            incr code [expr {$bit * $weight}]
        }
        lappend schedule $time $code [lindex $bits 1]
    }
    return $schedule
}

# Codes of a drive schedule with the reset open
proc measure::open_codes {schedule} {
    set starts {}
    foreach {time code reset} $schedule {
        if {!$reset} { lappend starts $time $code }
    }
    return $starts
}

# RMS of a noise density between two frequencies
proc measure::spectrum_rms {frequencies density low high} {
    set squares [lmap value $density {expr {$value * $value}}]
    return [expr {sqrt([measure::integral $frequencies $squares $low $high])}]
}

# Reset noise of a capacitance
proc measure::ktc_noise {kelvin farad} {
    if {$kelvin <= 0 || $farad <= 0} {
        error "measure: kT/C needs a positive temperature and capacitance"
    }
    return [expr {sqrt(1.380649e-23 * $kelvin / $farad)}]
}

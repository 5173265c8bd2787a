# SULCA spectrum measurements
package require Tcl 8.6
package require math::fourier

namespace eval spectrum {
    namespace export *
}

# Read a sampled record of 'time value' rows
proc spectrum::read_record {path} {
    if {![file readable $path]} {
        error "spectrum: no record at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set values {}
    set row 0
    foreach line $lines {
        incr row
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "spectrum: $path row $row has [llength $fields] fields, expected 2"
        }
        foreach field $fields {
            if {![string is double -strict $field] || $field != $field} {
                error "spectrum: $path row $row has no number: $field"
            }
        }
        lappend values [lindex $fields 1]
    }
    if {[llength $values] == 0} {
        error "spectrum: $path holds no samples"
    }
    return $values
}

# Complex FFT of a power-of-two record, as lists of real and imaginary parts
# tcllib takes any length and falls back to a slow DFT, so the length is checked here.
proc spectrum::fft {real imaginary} {
    set count [llength $real]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "spectrum: FFT length $count is not a power of two"
    }
    if {[llength $imaginary] != $count} {
        error "spectrum: FFT parts differ in length"
    }

    # pair the parts for tcllib and split its bins again
    set data {}
    foreach re $real im $imaginary {
        lappend data [list $re $im]
    }
    set re {}
    set im {}
    foreach bin [math::fourier::dft $data] {
        lassign $bin bin_re bin_im
        lappend re $bin_re
        lappend im $bin_im
    }
    return [list $re $im]
}

# Power of each bin from DC to Nyquist, one-sided
proc spectrum::power {samples} {
    set count [llength $samples]
    lassign [spectrum::fft $samples [lrepeat $count 0.0]] re im
    set powers {}
    for {set bin 0} {$bin <= $count / 2} {incr bin} {
        set scale [expr {($bin == 0 || $bin == $count / 2) ? 1.0 : 2.0}]
        lappend powers [expr {$scale * ([lindex $re $bin] ** 2 + [lindex $im $bin] ** 2) / double($count) ** 2}]
    }
    return $powers
}

# Spurious-free dynamic range of a coherent tone
# The tone must sit on bin 'cycles' with its neighbours below leakage_dbc, so a
# record that is not coherent fails rather than reading its own skirt as a spur.
# Returns a dict of sfdr_dbc, spur_bin, tone_amplitude and spur_amplitude.
proc spectrum::sfdr {samples cycles {leakage_dbc -80.0}} {
    set count [llength $samples]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "spectrum: record of $count samples is not a power of two of 16 or more"
    }
    if {$cycles != int($cycles) || $cycles < 1 || $cycles >= $count / 2} {
        error "spectrum: tone of $cycles cycles does not fit a record of $count"
    }
    foreach value $samples {
        if {![string is double -strict $value] || $value != $value} {
            error "spectrum: record holds a value that is no number: $value"
        }
    }
    set powers [spectrum::power $samples]
    set tone [lindex $powers $cycles]
    if {$tone <= 0.0} {
        error "spectrum: no tone on bin $cycles"
    }

    # reject a tone that spills into its neighbours
    foreach neighbour [list [expr {$cycles - 1}] [expr {$cycles + 1}]] {
        if {$neighbour < 1 || $neighbour > $count / 2} continue
        set ratio [expr {10.0 * log10(max([lindex $powers $neighbour], 1e-300) / $tone)}]
        if {$ratio > $leakage_dbc} {
            error [format "spectrum: record is not coherent, bin %d is %.1f dBc beside the tone" $neighbour $ratio]
        }
    }

    set spur_bin -1
    set spur 0.0
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        if {$bin == $cycles} continue
        set value [lindex $powers $bin]
        if {$value > $spur} {
            set spur $value
            set spur_bin $bin
        }
    }
    if {$spur_bin < 0 || $spur <= 0.0} {
        error "spectrum: the record holds no spur to measure against"
    }
    if {$spur >= $tone} {
        error "spectrum: bin $spur_bin is larger than the tone on bin $cycles"
    }
    return [dict create \
        sfdr_dbc [expr {10.0 * log10($tone / $spur)}] \
        spur_bin $spur_bin \
        tone_amplitude [expr {sqrt(2.0 * $tone)}] \
        spur_amplitude [expr {sqrt(2.0 * $spur)}]]
}

# SULCA model parameters from block runs
package require Tcl 8.6

namespace eval network {
    namespace export *
    variable bits {therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
                   therm10 therm11 therm12 therm13 therm14 mid0 mid1 mid2 lsb0 lsb1 lsb2}
    variable nodes {top va1 va2}
}

# Node of each switched plate: 0 vtop, 1 va1, 2 va2
proc network::node_of {bit} {
    switch -glob -- $bit {
        therm* { return 0 }
        mid*   { return 1 }
        lsb*   { return 2 }
    }
    error "network: no plate named $bit"
}

# Complex arithmetic on {re im} pairs
proc network::add {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc network::sub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc network::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc network::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0.0} {
        error "network: division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

# Inverse of a 3 x 3 complex matrix given as rows of {re im}
proc network::inverse {matrix} {
    set cofactors {}
    for {set row 0} {$row < 3} {incr row} {
        set line {}
        for {set column 0} {$column < 3} {incr column} {
            set rows [lsearch -all -inline -not -exact {0 1 2} $row]
            set columns [lsearch -all -inline -not -exact {0 1 2} $column]
            lassign $rows r0 r1
            lassign $columns c0 c1
            set minor [network::sub \
                [network::mul [lindex $matrix $r0 $c0] [lindex $matrix $r1 $c1]] \
                [network::mul [lindex $matrix $r0 $c1] [lindex $matrix $r1 $c0]]]
            if {($row + $column) % 2} { set minor [network::mul $minor {-1.0 0.0}] }
            lappend line $minor
        }
        lappend cofactors $line
    }
    set determinant {0.0 0.0}
    for {set column 0} {$column < 3} {incr column} {
        set determinant [network::add $determinant [network::mul [lindex $matrix 0 $column] [lindex $cofactors 0 $column]]]
    }
    if {hypot([lindex $determinant 0], [lindex $determinant 1]) == 0.0} {
        error "network: matrix is singular"
    }
    set result {}
    for {set row 0} {$row < 3} {incr row} {
        set line {}
        for {set column 0} {$column < 3} {incr column} {
            lappend line [network::div [lindex $cofactors $column $row] $determinant]
        }
        lappend result $line
    }
    return $result
}

# Real matrix as a complex one and back
proc network::complex {matrix} {
    lmap line $matrix { lmap value $line { list $value 0.0 } }
}
proc network::real {matrix} {
    lmap line $matrix { lmap value $line { lindex $value 0 } }
}

# Read one AC point that ngspice's wrdata wrote
# Complex vectors come as two columns under one name; returns name -> {re im}.
proc network::read_point {path} {
    if {![file readable $path]} {
        error "network: no AC result at $path"
    }
    set channel [open $path r]
    set lines [lmap line [split [read $channel] \n] { string trim $line }]
    close $channel
    set lines [lsearch -all -inline -not -exact $lines ""]
    if {[llength $lines] != 2} {
        error "network: $path holds [llength $lines] lines, expected a header and one point"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set fields [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $names] != [llength $fields] || [llength $names] % 2 != 1} {
        error "network: $path does not hold a scale and complex pairs"
    }
    foreach field $fields {
        if {![string is double -strict $field]} {
            error "network: $path has no number: $field"
        }
    }
    set point [dict create [lindex $names 0] [list [lindex $fields 0] 0.0]]
    for {set index 1} {$index < [llength $names]} {incr index 2} {
        set name [lindex $names $index]
        if {[lindex $names [expr {$index + 1}]] ne $name} {
            error "network: $path column $name has no imaginary part"
        }
        dict set point $name [list [lindex $fields $index] [lindex $fields [expr {$index + 1}]]]
    }
    return $point
}

# Capacitance network of the core from its AC runs
# runs maps base, each plate name and top, va1, va2 to a point of network::read_point.
# The injection runs give the node impedance Z, so C = Im(Z^-1) / omega with no fitting.
# A plate run gives the node voltages per volt of VREF, H, and the plate's coupling to
# each node is Re(Z^-1 H / (j omega)). Returns a dict of matrix (F), couplings (F per
# plate, three nodes), transfers (vtop per VREF) and charges (F that VREF supplies).
proc network::solve_core {runs} {
    variable bits
    variable nodes
    set columns {v(vtop) v(xcore.va1) v(xcore.va2)}
    set omega [expr {2.0 * acos(-1.0) * [lindex [dict get [dict get $runs top] frequency] 0]}]

    # node impedance, one column per injected node
    set impedance {}
    for {set row 0} {$row < 3} {incr row} {
        set line {}
        foreach node $nodes {
            lappend line [dict get [dict get $runs $node] [lindex $columns $row]]
        }
        lappend impedance $line
    }
    set admittance [network::inverse $impedance]
    set matrix {}
    set asymmetry 0.0
    for {set row 0} {$row < 3} {incr row} {
        set line {}
        for {set column 0} {$column < 3} {incr column} {
            set here [expr {[lindex $admittance $row $column 1] / $omega}]
            set there [expr {[lindex $admittance $column $row 1] / $omega}]
            set asymmetry [expr {max($asymmetry, abs($here - $there))}]
            lappend line [expr {0.5 * ($here + $there)}]
        }
        lappend matrix $line
    }

    # node voltages and VREF current per volt of VREF, less the run with no plate on
    set base [dict get $runs base]
    set base_reference [dict get $base v(vref)]
    set base_current [network::div [dict get $base i(vref_probe)] $base_reference]
    set couplings [dict create]
    set transfers [dict create]
    set charges [dict create]
    foreach bit $bits {
        set run [dict get $runs $bit]
        set reference [dict get $run v(vref)]
        set transfer {}
        foreach column $columns {
            lappend transfer [network::sub \
                [network::div [dict get $run $column] $reference] \
                [network::div [dict get $base $column] $base_reference]]
        }
        set coupling {}
        for {set row 0} {$row < 3} {incr row} {
            set sum {0.0 0.0}
            for {set column 0} {$column < 3} {incr column} {
                set sum [network::add $sum [network::mul [lindex $admittance $row $column] [lindex $transfer $column]]]
            }
            lappend coupling [expr {[lindex $sum 1] / $omega}]
        }
        dict set couplings $bit $coupling
        dict set transfers $bit [lindex $transfer 0 0]
        set current [network::sub [network::div [dict get $run i(vref_probe)] $reference] $base_current]
        dict set charges $bit [expr {[lindex $current 1] / $omega}]
    }
    return [dict create matrix $matrix asymmetry $asymmetry couplings $couplings transfers $transfers charges $charges]
}

# Model parameters of the array from the core network and the output buffer's input load
# The load joins vtop, and each plate's coupling to its own node is set so that the
# model's network gives the plate's whole vtop transfer, couplings to the other nodes
# included. Returns a dict of model parameter names and values, and weights.
proc network::array_parameters {core load} {
    variable bits
    set matrix [dict get $core matrix]
    lset matrix 0 0 [expr {[lindex $matrix 0 0] + $load}]
    set response [network::real [network::inverse [network::complex $matrix]]]

    set parameters [dict create]
    set weights [dict create]
    set sums {0.0 0.0 0.0}
    foreach bit $bits {
        set node [network::node_of $bit]
        set coupling [dict get [dict get $core couplings] $bit]
        set weight 0.0
        for {set column 0} {$column < 3} {incr column} {
            set weight [expr {$weight + [lindex $response 0 $column] * [lindex $coupling $column]}]
        }
        set own [expr {$weight / [lindex $response 0 $node]}]
        set self [lindex $response $node $node]
        set plate [expr {[dict get [dict get $core charges] $bit] - $own + $own * $own * $self}]
        dict set parameters cap_$bit $own
        dict set parameters plate_$bit $plate
        dict set weights $bit $weight
        lset sums $node [expr {[lindex $sums $node] + $own}]
    }
    set att1 [expr {-[lindex $matrix 0 1]}]
    set att2 [expr {-[lindex $matrix 1 2]}]
    set cross [expr {-[lindex $matrix 0 2]}]
    dict set parameters cap_att1 $att1
    dict set parameters cap_att2 $att2
    dict set parameters cap_cross $cross
    dict set parameters cap_top [expr {[lindex $matrix 0 0] - [lindex $sums 0] - $att1 - $cross}]
    dict set parameters cap_va1 [expr {[lindex $matrix 1 1] - [lindex $sums 1] - $att1 - $att2}]
    dict set parameters cap_va2 [expr {[lindex $matrix 2 2] - [lindex $sums 2] - $att2 - $cross}]
    return [dict create parameters $parameters weights $weights response $response]
}

# Capacitance at a node from its voltage under 1 A of AC injection
proc network::node_capacitance {point column} {
    set omega [expr {2.0 * acos(-1.0) * [lindex [dict get $point frequency] 0]}]
    set admittance [network::div {1.0 0.0} [dict get $point $column]]
    return [expr {[lindex $admittance 1] / $omega}]
}

# Exponential time constant of a settling tail
# The tail is read between the last exits from two bands around the final value.
proc network::tail_constant {times values edge final wide narrow} {
    if {$narrow <= 0 || $wide <= $narrow} {
        error "network: bands must satisfy 0 < narrow < wide"
    }
    set outer [measure::settle_time $times $values $edge $final $wide]
    set inner [measure::settle_time $times $values $edge $final $narrow]
    if {$inner <= $outer} {
        error "network: the tail does not pass from the wide band into the narrow one"
    }
    return [expr {($inner - $outer) / log($wide / $narrow)}]
}

# Dip of a waveform below its level before an edge, and its recovery time constant
# The constant is the time from the lowest point until the dip has fallen to 1/e of it.
proc network::dip_recovery {times values edge stop} {
    set level [measure::value_at $times $values [expr {$edge - 1e-9}]]
    set lowest $level
    set lowest_time $edge
    foreach time $times value $values {
        if {$time < $edge || $time > $stop} continue
        if {$value < $lowest} {
            set lowest $value
            set lowest_time $time
        }
    }
    set dip [expr {$level - $lowest}]
    if {$dip <= 0.0} {
        error "network: no dip after $edge"
    }
    set recovered [measure::crossing $times $values [expr {$level - $dip / exp(1.0)}] $lowest_time]
    if {$recovered > $stop} {
        error "network: the dip has not recovered to 1/e by $stop"
    }
    return [list $dip [expr {$recovered - $lowest_time}] $level]
}

# Schematic picture crop
# Usage: tclsh sim/plots/crop_svg.tcl IN.svg OUT.svg
# xschem prints the whole page, so the view box is cut to the drawn paths and text.

lassign $argv source target
set channel [open $source]
set text [read $channel]
close $channel

# Collect the drawn coordinates
set xs {}
set ys {}
foreach {match x y} [regexp -all -inline {[ML]([-0-9.]+) ([-0-9.]+)} $text] {
    lappend xs $x
    lappend ys $y
}
foreach {match x y} [regexp -all -inline {translate\(([-0-9.]+), ([-0-9.]+)\)} $text] {
    lappend xs $x
    lappend ys $y
}
if {[llength $xs] < 10} {
    puts stderr "crop_svg: no drawing found in $source"
    exit 1
}

# Cut the view box with a margin
set margin 30.0
set left [expr {[tcl::mathfunc::min {*}$xs] - $margin}]
set top [expr {[tcl::mathfunc::min {*}$ys] - $margin}]
set width [expr {[tcl::mathfunc::max {*}$xs] - $left + $margin}]
set height [expr {[tcl::mathfunc::max {*}$ys] - $top + $margin}]
set box [format "%.2f %.2f %.2f %.2f" $left $top $width $height]
if {![regsub {<svg ([^>]*)width="[^"]*" height="[^"]*"} $text "<svg \\1width=\"[format %.0f $width]\" height=\"[format %.0f $height]\" viewBox=\"$box\"" text]} {
    puts stderr "crop_svg: no svg header in $source"
    exit 1
}
regsub {<rect class="l0" x="0" y="0" width="[^"]*" height="[^"]*"/>} $text "<rect class=\"l0\" x=\"$left\" y=\"$top\" width=\"$width\" height=\"$height\"/>" text

set channel [open $target w]
puts -nonewline $channel $text
close $channel

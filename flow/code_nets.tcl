# Untouched code pin nets
# Keep every cell off the nets from the code pins to their flops. A cell there would switch
# with the code bus while the macro sleeps, so a hold miss at code must show as negative
# slack, never be padded with delay cells.
set block [ord::get_db_block]
set count 0
foreach term [$block getBTerms] {
    if {[string match {code\[*\]} [$term getName]]} {
        [$term getNet] setDoNotTouch 1
        incr count
    }
}
if {$count != 10} {
    error "code_nets: found $count code pins, expected 10"
}
puts "code_nets: kept $count code pin nets untouched"

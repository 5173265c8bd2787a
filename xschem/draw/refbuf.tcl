#!/usr/bin/env tclsh
# Reference buffer leaf
# Regenerate every leaf from the repository root with: for script in xschem/draw/*.tcl; do tclsh $script; done

source [file join [file dirname [file normalize [info script]]] draw.tcl]
namespace import draw::*

leaf refbuf "SULCA reference buffer" {
  io vdd33  io vss  in en33  in en33b  io ibias  in vrefin  in fb  out vref  out vbot
} 8

# Mirror the bias current
device MB   hvp  {ibias ibias vdd33 vdd33}  {w 4u l 1u}          "unit diode for the 10 uA from bias"
device MT   hvp  {tail ibias vdd33 vdd33}   {w 4u l 1u m 1}      "tail, one unit (10 uA)"
device MPO  hvp  {out pfilt vdd33 vdd33}    {w 4u l 1u m 31}     "31 units (310 uA), sets gm of M5 within 1.1 mW"
device RF   rppd {ibias pfilt}              {w 0.5u l 50u}       "26 kOhm with CF, 70 ns, filters bias noise out of MPO"
device CF   cmim {vdd33 pfilt}              {w 30u l 30u m 2}    "2.7 pF to vdd33 so MPO keeps its Vsg on supply ripple"
device MD3  hvp  {pfilt en33 vdd33 vdd33}   {w 0.3u l 0.4u}      "minimum, pulls pfilt to vdd33"

# Input pair and load
device M1   hvp  {diode fb tail vdd33}      {w 10u l 2u m 4}     "large area against 1/f noise"
device M2   hvp  {first vrefin tail vdd33}  {w 10u l 2u m 4}     "matches M1"
device M3   hvn  {diode diode vss vss}      {w 4u l 4u}          "long L keeps mirror noise below the pair"
device M4   hvn  {first diode vss vss}      {w 4u l 4u}          "matches M3"

# Second stage
device M5   hvn  {out first vss vss}        {w 10u l 0.45u m 120} "weak inversion, 1/gm with CL sets the pulse recovery"
device CC   cmim {cz first}                 {w 30u l 30u m 12}   "16 pF, UGF near 0.5 MHz keeps the pulse tail small"
device RZ   rppd {out cz}                   {w 1u l 6u}          "1.6 kOhm, best 30 ns recovery"

# Damp and decouple the output
device RD   rppd {out vref}                 {w 20u l 0.5u}       "10 Ohm, small because fb senses vref"
device CL   cmim {vref vss}                 {w 30u l 30u m 30}   "40.5 pF, 8 mV dip for 0.33 pC"
device CB   cmim {vbot vss}                 {w 30u l 30u m 4}    "5.4 pF, holds vbot during the array reset"

# Clamp in power-down
device MD1  hvp  {ibias en33 vdd33 vdd33}   {w 0.3u l 0.4u}      "minimum, pulls ibias to vdd33"
device MD2  hvn  {first en33b vss vss}      {w 0.3u l 0.45u}     "minimum, holds M5 off"

# Tap the string at 19 of 58 units
# The tap sits 1.1 mV above (g/3) VREF to cancel the charge that the reset switches inject into vtop.
set unit {w 1u l 14.5u}
set top 39
set bottom 19
for {set index 1} {$index <= $top} {incr index} {
  set upper [expr {$index == 1 ? "vref" : "t[expr {$index - 1}]"}]
  set lower [expr {$index == $top ? "vbot" : "t$index"}]
  device RTOP$index rppd [list $upper $lower] $unit "string unit, 3.8 kOhm, 2.8 uA in 58 units"
}
for {set index 1} {$index <= $bottom} {incr index} {
  set upper [expr {$index == 1 ? "vbot" : "b[expr {$index - 1}]"}]
  set lower [expr {$index == $bottom ? "vss" : "b$index"}]
  device RBOT$index rppd [list $upper $lower] $unit "19 of 58 units give vbot/vref = 0.32759"
}

finish

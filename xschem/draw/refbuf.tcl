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
device MT   hvp  {tail ibias vdd33 vdd33}   {w 4u l 1u m 4}      "tail, four units (40 uA) for the input gm"
device MPO  hvp  {gate pfilt vdd33 vdd33}   {w 4u l 1u m 8}      "eight units (80 uA), gate pole above 50 MHz"
device MPN  hvp  {nbias pfilt vdd33 vdd33}  {w 4u l 1u}          "one unit (10 uA) into the sink diode"
device RF   rppd {ibias pfilt}              {w 0.5u l 50u}       "26 kOhm with CF, 70 ns, filters bias noise out of the mirrors"
device CF   cmim {vdd33 pfilt}              {w 30u l 30u m 2}    "2.7 pF to vdd33 so the PMOS mirrors keep their Vsg on supply ripple"
device MD3  hvp  {pfilt en33 vdd33 vdd33}   {w 0.3u l 0.4u}      "minimum, pulls pfilt to vdd33"

# Input pair and load
device M1   hvp  {diode fb tail vdd33}      {w 10u l 2u m 8}     "large area against 1/f noise, 20 uA each for the loop gm"
device M2   hvp  {first vrefin tail vdd33}  {w 10u l 2u m 8}     "matches M1"
device M3   hvn  {diode diode vss vss}      {w 4u l 4u m 4}      "long L keeps mirror noise below the pair, 20 uA"
device M4   hvn  {first diode vss vss}      {w 4u l 4u m 4}      "matches M3"

# Second stage
device M5   hvn  {gate first vss vss}       {w 10u l 0.45u m 32} "weak inversion at 80 uA, drives the follower gate"
device CC   cmim {cz first}                 {w 31u l 31u}        "1.45 pF, UGF 11 to 15 MHz settles the loop within one 50 ns cycle"
device RZ   rppd {gate cz}                  {w 1u l 12u}         "3.1 kOhm, zero near the vref pole, PM 68 deg or more"

# Follower output stage
# The follower source is vref itself, so the array charge is returned by its 1/gm in 3 ns and the loop only trims the remainder within the cycle.
device MF   hvn  {vdd33 gate vref vss}      {w 10u l 0.45u m 144} "weak inversion at 360 uA, 1/gm 90 Ohm with CL"
device MN   hvn  {nbias nbias vss vss}      {w 4u l 1u}          "unit diode for the 10 uA sink reference"
device MS   hvn  {vref nbias vss vss}       {w 4u l 1u m 36}     "36 units (360 uA), sink for charge pushed back into vref"
device CN   cmim {nbias vss}                {w 30u l 30u m 6}    "8 pF, filters the sink reference"

# Decouple the output
device CL   cmim {vref vss}                 {w 30u l 30u m 30}   "40.5 pF, 7 mV dip for 0.33 pC"
device CB   cmim {vbot vss}                 {w 30u l 30u m 4}    "5.4 pF, holds vbot during the array reset"

# Clamp in power-down
device MD1  hvp  {ibias en33 vdd33 vdd33}   {w 0.3u l 0.4u}      "minimum, pulls ibias to vdd33"
device MD2  hvn  {first en33b vss vss}      {w 0.3u l 0.45u}     "minimum, holds M5 off"
device MD4  hvn  {gate en33b vss vss}       {w 0.3u l 0.45u}     "minimum, holds the follower off"

# Tap the string at 19 of 58 units
# The tap sits 1.1 mV above (g/3) VREF to cancel the charge that the reset switches inject into vtop.
# Wide units keep the tap near 4.9 kOhm, so the charge that a line reset dumps on vbot settles in about 35 ns.
set unit {w 10u l 14.5u}
set top 39
set bottom 19
for {set index 1} {$index <= $top} {incr index} {
  set upper [expr {$index == 1 ? "vref" : "t[expr {$index - 1}]"}]
  set lower [expr {$index == $top ? "vbot" : "t$index"}]
  device RTOP$index rppd [list $upper $lower] $unit "string unit, 0.38 kOhm, 28 uA in 58 units"
}
for {set index 1} {$index <= $bottom} {incr index} {
  set upper [expr {$index == 1 ? "vbot" : "b[expr {$index - 1}]"}]
  set lower [expr {$index == $bottom ? "vss" : "b$index"}]
  device RBOT$index rppd [list $upper $lower] $unit "19 of 58 units give vbot/vref = 0.32759"
}

finish

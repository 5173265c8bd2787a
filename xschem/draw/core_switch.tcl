#!/usr/bin/env tclsh
# Bottom-plate switch leaf
# Regenerate every leaf from the repository root with: for script in xschem/draw/*.tcl; do tclsh $script; done

source [file join [file dirname [file normalize [info script]]] draw.tcl]
namespace import draw::*

leaf core_switch "SULCA break-before-make pre-driver and bottom-plate switch" {
  io vddf  io vref  io vss  in d  out bp
}

# NAND of d and yi
device MPA1 lvp {x d vddf vddf}    {w 0.3u l 0.18u}   "minimum W, L 0.18 um cuts the off leakage 3x"
device MPA2 lvp {x yi vddf vddf}   {w 0.3u l 0.18u}   "minimum W, L 0.18 um cuts the off leakage 3x"
device MNA1 lvn {x d na vss}       {w 0.45u l 0.13u}  "stacked pair, 1.5x for equal fall"
device MNA2 lvn {na yi vss vss}    {w 0.45u l 0.13u}  "stacked pair, 1.5x for equal fall"

# Drive the PMOS gate
device MPI1 lvp {xi x vddf vddf}   {w 0.6u l 0.18u}   "2x NMOS, L 0.18 um for leakage"
device MNI1 lvn {xi x vss vss}     {w 0.3u l 0.13u}   "minimum, NMOS leaks least at L 0.13 um"
device MPG  lvp {gp xi vddf vddf}  {w 0.6u l 0.18u}   "drives the 3u switch PMOS gate, L 0.18 um for leakage"
device MNG  lvn {gp xi vss vss}    {w 0.3u l 0.13u}   "minimum, gp falls after gn by two stages"

# NOR of d and xi
device MPO1 lvp {no d vddf vddf}   {w 0.6u l 0.18u}   "stacked pair, L 0.18 um for leakage"
device MPO2 lvp {y xi no vddf}     {w 0.6u l 0.18u}   "stacked pair, L 0.18 um for leakage"
device MNO1 lvn {y d vss vss}      {w 0.3u l 0.13u}   "minimum"
device MNO2 lvn {y xi vss vss}     {w 0.3u l 0.13u}   "minimum"

# Drive the NMOS gate
device MPI2 lvp {yi y vddf vddf}   {w 0.6u l 0.18u}   "2x NMOS, L 0.18 um for leakage"
device MNI2 lvn {yi y vss vss}     {w 0.3u l 0.13u}   "minimum"
device MPH  lvp {gn yi vddf vddf}  {w 0.6u l 0.18u}   "drives the 0.5u switch NMOS gate, L 0.18 um for leakage"
device MNH  lvn {gn yi vss vss}    {w 0.3u l 0.13u}   "minimum"

# Bottom-plate switch
device MPS  lvp {bp gp vref vref}  {w 3u l 0.13u}     "18 kOhm um at ss -40 C passing 0.63 V: 6 kOhm, tau 0.6 ns on one unit"
device MNS  lvn {bp gn vss vss}    {w 0.5u l 0.13u}   "0.9 kOhm um at ss -40 C: 1.7 kOhm, tau 0.2 ns on one unit"

finish

#!/usr/bin/env tclsh
# Reset switch leaf
# Regenerate every leaf from the repository root with: for script in xschem/draw/*.tcl; do tclsh $script; done

source [file join [file dirname [file normalize [info script]]] draw.tcl]
namespace import draw::*

leaf core_reset "SULCA reset switches on vtop, va1 and va2 with level-shifted gate" {
  io vddf  io vdd33  io vss  in arst  io vbot  io vtop  io va1  io va2
}

# Invert arst
device MPI lvp {arstb arst vddf vddf}   {w 0.6u l 0.18u}  "2x NMOS, L 0.18 um for leakage"
device MNI lvn {arstb arst vss vss}     {w 0.3u l 0.13u}  "minimum"

# Shift the gate to vdd33
device MN1 hvn {lsa arst vss vss}       {w 4u l 0.45u}    "overpowers MP1 with 1.08 V gate, ss -40 C against fast PMOS at 3.6 V"
device MN2 hvn {lsb arstb vss vss}      {w 4u l 0.45u}    "overpowers MP2 with 1.08 V gate, ss -40 C against fast PMOS at 3.6 V"
device MP1 hvp {lsa lsb vdd33 vdd33}    {w 0.3u l 2u}     "weak, long L so the 1.08 V pull-down wins"
device MP2 hvp {lsb lsa vdd33 vdd33}    {w 0.3u l 2u}     "weak, long L so the 1.08 V pull-down wins"

# Buffer the latch
device MPO hvp {rg lsa vdd33 vdd33}     {w 1u l 0.4u}     "buffers the latch, gate load of three switches about 3 fF"
device MNO hvn {rg lsa vss vss}         {w 0.5u l 0.45u}  "half of MPO, a slow fall of rg returns more charge to vbot"

# Reset switches
device MR0 hvn {vtop rg vbot vss}       {w 0.5u l 0.45u as 0.17p ad 0.17p ps 1.68u pd 1.68u} \
  "thick oxide, 2.7 kOhm at ss -40 C, off at Vgs=-0.2 V, minimum junctions set explicitly"
device MR1 hvn {va1 rg vbot vss}        {w 0.5u l 0.45u as 0.17p ad 0.17p ps 1.68u pd 1.68u} \
  "same as MR0, its junction counts in C(va1)"
device MR2 hvn {va2 rg vbot vss}        {w 0.5u l 0.45u as 0.17p ad 0.17p ps 1.68u pd 1.68u} \
  "same as MR0, its junction counts in C(va2)"

finish

#!/usr/bin/env tclsh
# Bias leaf
# Regenerate every leaf from the repository root with: for script in xschem/draw/*.tcl; do tclsh $script; done

source [file join [file dirname [file normalize [info script]]] draw.tcl]
namespace import draw::*

leaf bias "SULCA bias" {
  io vdd33  io vdd12  io vss  in aen  out en33  out en33b  out ibref  out ibout
}

# Beta multiplier core
device MN1  hvn  {nb nb vss vss}               {w 8u l 2u}       "W/L 4 keeps RB near 11 kOhm"
device MN2  hvn  {pb nb ns vss}                {w 8u l 2u m 4}   "K = 4 against MN1"
device RB   rppd {ns vss}                      {w 1u l 43u}      "11 kOhm, 10 uA at typical"
device MP1  hvp  {pb pb vdd33 vdd33}           {w 4u l 4u}       "long L against vdd33 modulation"
device MP2  hvp  {nb pb vdd33 vdd33}           {w 4u l 4u}       "1:1 with MP1"

# Copy the current out
device MN3  hvn  {ibref nb vss vss}            {w 8u l 2u}       "copy of MN1, 10 uA sink"
device MN4  hvn  {ibout nb vss vss}            {w 8u l 2u}       "copy of MN1, 10 uA sink"

# Start up
device MS1  hvp  {su en33b vdd33 vdd33}        {w 0.3u l 40u}    "40 um long, 0.75 uA static once started"
device MS2  hvn  {su nb vss vss}               {w 2u l 1u}       "overpowers MS1 once nb is up at every corner"
device MS3  hvn  {pb su vss vss}               {w 1u l 1u}       "pulls pb low only from the zero state"
device MS4  hvn  {su en33b vss vss}            {w 0.3u l 1u}     "holds su low in power-down"

# Clamp in power-down
device MD1  hvp  {pb en33 vdd33 vdd33}         {w 0.3u l 0.4u}   "minimum, holds pb at vdd33 in power-down"
device MD2  hvn  {nb en33b vss vss}            {w 0.3u l 0.45u}  "minimum, holds nb and both outputs off"

# Shift the enable to vdd33
device ML1  lvp  {aenb aen vdd12 vdd12}        {w 0.5u l 0.5u}   "0.5 um long for low leakage at fast_hot"
device ML2  lvn  {aenb aen vss vss}            {w 0.5u l 0.5u}   "0.5 um long for low leakage at fast_hot"
device ML3  hvn  {latch_b aen vss vss}         {w 10u l 0.45u}   "12x the latch PMOS at split_cold"
device ML4  hvn  {latch_a aenb vss vss}        {w 10u l 0.45u}   "matches ML3"
device ML5  hvp  {latch_b latch_a vdd33 vdd33} {w 0.3u l 2u}     "weak so ML3 and ML4 win at 1.08 V gate"
device ML6  hvp  {latch_a latch_b vdd33 vdd33} {w 0.3u l 2u}     "matches ML5"
device ML7  hvp  {en33 latch_b vdd33 vdd33}    {w 2u l 0.4u}     "drives en33 into every block"
device ML8  hvn  {en33 latch_b vss vss}        {w 1u l 0.45u}    "half of ML7, balances the weaker PMOS"
device ML9  hvp  {en33b latch_a vdd33 vdd33}   {w 2u l 0.4u}     "drives en33b into every block"
device ML10 hvn  {en33b latch_a vss vss}       {w 1u l 0.45u}    "half of ML9, balances the weaker PMOS"

finish

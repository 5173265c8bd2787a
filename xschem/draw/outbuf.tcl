#!/usr/bin/env tclsh
# Output buffer leaf
# Regenerate every leaf from the repository root with: for script in xschem/draw/*.tcl; do tclsh $script; done

source [file join [file dirname [file normalize [info script]]] draw.tcl]
namespace import draw::*

leaf outbuf "SULCA output buffer" {
  io vdd33  io vss  in en33  in en33b  in ibias  in inp  in fb  out out
}

# Bias mirrors
device MBIAS  hvp  {ibias ibias vdd33 vdd33}  {w 4u l 1u}           "ibias diode, long L for mirror accuracy"
device MTAIL  hvp  {tail ibias vdd33 vdd33}   {w 32u l 1u ng 8}     "8x ibias, 80 uA tail sets slew with Cc"
device MBN    hvp  {nb ibias vdd33 vdd33}     {w 4u l 1u}           "1x ibias into the sink diode"
device MBNC   hvp  {ncas ibias vdd33 vdd33}   {w 4u l 1u}           "1x ibias into the nmos cascode bias"
device MBAB   hvp  {vbn ibias vdd33 vdd33}    {w 4u l 1u}           "1x ibias into the nmos class-AB stack"
device MSINKD hvn  {nb nb vss vss}            {w 4u l 1u}           "sink reference, 10 uA at low overdrive"

# Cascode bias
device MNCASD hvn  {ncas ncas vss vss}        {w 1u l 2.5u}         "weak diode, puts d1 and d2 near 0.4 V"
device MPCASI hvn  {pcas nb vss vss}          {w 4u l 1u}           "1x sink for the pmos cascode bias"
device MPCASD hvp  {pcas pcas vdd33 vdd33}    {w 1.5u l 1u}         "weak diode, keeps the top mirror saturated"

# Class-AB bias stacks
device MABPI  hvn  {vbp nb vss vss}           {w 4u l 1u}           "1x sink for the pmos class-AB stack"
device MABND2 hvn  {vbn vbn sn vss}           {w 4u l 0.45u}        "matches MABN at the same current density"
device MABND1 hvn  {sn sn vss vss}            {w 2.5u l 0.45u}      "1/12 of MNOUT, sets its quiescent current"
device MABPD2 hvp  {vbp vbp sp sp}            {w 8u l 0.4u ng 2}    "matches MABP at the same current density"
device MABPD1 hvp  {sp sp vdd33 vdd33}        {w 6.67u l 0.4u}      "1/12 of MPOUT, sets its quiescent current"

# Input pair and folded cascode
device MIN1   hvp  {d1 inp tail tail}         {w 30u l 0.5u ng 6}   "gm for 100 MHz with Cc, bulk on tail for low input C"
device MIN2   hvp  {d2 fb tail tail}          {w 30u l 0.5u ng 6}   "matches MIN1"
device MSINK2 hvn  {d2 nb vss vss}            {w 32u l 1u ng 8}     "8x, 80 uA, folds 40 uA tail plus 40 uA branch"
device MSINK1 hvn  {d1 nb vss vss}            {w 32u l 1u ng 8}     "matches MSINK2"
device MNCAS2 hvn  {xl ncas d2 vss}           {w 20u l 0.45u ng 4}  "40 uA branch at low overdrive"
device MNCAS1 hvn  {gn ncas d1 vss}           {w 20u l 0.45u ng 4}  "matches MNCAS2"
device MTOP2  hvp  {zl yl vdd33 vdd33}        {w 16u l 1u ng 4}     "mirror of the left branch, long L for matching"
device MTOP1  hvp  {zr yl vdd33 vdd33}        {w 16u l 1u ng 4}     "matches MTOP2"
device MPCAS2 hvp  {yl pcas zl vdd33}         {w 16u l 0.4u ng 4}   "40 uA cascode, short L for speed"
device MPCAS1 hvp  {gp pcas zr vdd33}         {w 16u l 0.4u ng 4}   "matches MPCAS2"

# Class-AB control
device MREPN  hvn  {yl vbn xl vss}            {w 8u l 0.45u ng 2}   "replica of MABN, matches the branch voltages"
device MREPP  hvp  {xl vbp yl yl}             {w 16u l 0.4u ng 4}   "replica of MABP"
device MABN   hvn  {gp vbn gn vss}            {w 8u l 0.45u ng 2}   "floating class-AB control, about 13 uA"
device MABP   hvp  {gn vbp gp gp}             {w 16u l 0.4u ng 4}   "floating class-AB control, about 24 uA, own well"

# Output stage
device MPOUT  hvp  {out gp vdd33 vdd33}       {w 80u l 0.4u ng 16}  "1.2 mS at 140 uA for the second pole"
device MNOUT  hvn  {out gn vss vss}           {w 30u l 0.45u ng 6}  "1.4 mS at 140 uA for the second pole"

# Power-down switches
device MOFF1  hvp  {ibias en33 vdd33 vdd33}   {w 0.5u l 0.4u}       "power-down, turns every pmos mirror off"
device MOFF2  hvp  {gp en33 vdd33 vdd33}      {w 0.5u l 0.4u}       "power-down, output pmos off"
device MOFF3  hvp  {yl en33 vdd33 vdd33}      {w 0.5u l 0.4u}       "power-down, top mirror off"
device MOFF4  hvp  {vbp en33 vdd33 vdd33}     {w 0.5u l 0.4u}       "power-down, MABP off"
device MOFF5  hvp  {pcas en33 vdd33 vdd33}    {w 0.5u l 0.4u}       "power-down, pmos cascodes off"
device MOFF6  hvn  {nb en33b vss vss}         {w 0.5u l 0.45u}      "power-down, every nmos mirror off"
device MOFF7  hvn  {gn en33b vss vss}         {w 0.5u l 0.45u}      "power-down, output nmos off"
device MOFF8  hvn  {vbn en33b vss vss}        {w 0.5u l 0.45u}      "power-down, MABN off"
device MOFF9  hvn  {ncas en33b vss vss}       {w 0.5u l 0.45u}      "power-down, nmos cascodes off"
device MPULL  hvn  {out en33b vss vss}        {w 1u l 0.45u}        "power-down pull-down of out, small for low load"

# Miller compensation
device CCP    cmim {ccp gp}                   {w 12.9u l 12.9u}     "Miller cap, 0.25 pF with gm of MIN1 sets the loop bandwidth"
device CCN    cmim {ccn gn}                   {w 12.9u l 12.9u}     "matches CCP"
device RZP    rppd {out ccp}                  {w 1u l 24u}          "6.3 kohm, zero near the second pole for phase margin"
device RZN    rppd {out ccn}                  {w 1u l 24u}          "matches RZP"

finish

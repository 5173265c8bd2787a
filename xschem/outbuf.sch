v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {SULCA output buffer} 40 -120 0 0 0.5 0.5 {}
T {power-down, ties zl to
vdd33 so it cannot float} 1475 185 0 0 0.2 0.2 {}
T {power-down, ties zr to
vdd33 so it cannot float} 1715 185 0 0 0.2 0.2 {}
T {power-down, ties xl to
vdd33 so it cannot float} 1955 185 0 0 0.2 0.2 {}
T {power-down, ties tail
high, d1 and d2 follow} 2195 185 0 0 0.2 0.2 {}
T {power-down, turns every
pmos mirror off} 275 185 0 0 0.2 0.2 {}
T {power-down, output
pmos off} 515 185 0 0 0.2 0.2 {}
T {power-down, top
mirror off} 755 185 0 0 0.2 0.2 {}
T {power-down,
MABP off} 995 185 0 0 0.2 0.2 {}
T {power-down, pmos
cascodes off} 1235 185 0 0 0.2 0.2 {}
T {power-down, every
nmos mirror off} 275 845 0 0 0.2 0.2 {}
T {power-down, output
nmos off} 515 845 0 0 0.2 0.2 {}
T {power-down,
MABN off} 755 845 0 0 0.2 0.2 {}
T {power-down, nmos
cascodes off} 995 845 0 0 0.2 0.2 {}
T {power-down pull-down
of out, small for
low load} 1235 845 0 0 0.2 0.2 {}
T {ibias diode, long L for
mirror accuracy} 2515 185 0 0 0.2 0.2 {}
T {4x ibias into the sink
diode, so nb is stiff} 2755 185 0 0 0.2 0.2 {}
T {sink reference, 40 uA, its gm
recovers nb after a slew} 2755 845 0 0 0.2 0.2 {}
T {1x ibias into the nmos
cascode bias} 2995 185 0 0 0.2 0.2 {}
T {puts d1 and d2 near 0.33 V,
under gn less two Vdsat at fast_hot} 2995 845 0 0 0.2 0.2 {}
T {weak diode, keeps the
top mirror saturated} 3235 185 0 0 0.2 0.2 {}
T {1/4 of MSINKD, 10 uA for
the pmos cascode bias} 3235 845 0 0 0.2 0.2 {}
T {1x ibias into the nmos
class-AB stack} 3475 185 0 0 0.2 0.2 {}
T {matches MABN at the same
current density} 3475 665 0 0 0.2 0.2 {}
T {1/12 of MNOUT, sets its
quiescent current} 3475 845 0 0 0.2 0.2 {}
T {1/12 of MPOUT, sets its
quiescent current} 3715 185 0 0 0.2 0.2 {}
T {matches MABP at the same
current density} 3715 345 0 0 0.2 0.2 {}
T {1/4 of MSINKD, 10 uA for
the pmos class-AB stack} 3715 845 0 0 0.2 0.2 {}
T {mirror of the left branch, long L,
wide so its cascode keeps 0.3 V} 3905 185 0 0 0.2 0.2 {}
T {matches MTOP2} 4675 185 0 0 0.2 0.2 {}
T {40 uA cascode,
short L for speed} 3875 285 0 0 0.2 0.2 {}
T {matches MPCAS2} 4750 290 0 0 0.2 0.2 {}
T {40 uA branch at
low overdrive} 3960 665 0 0 0.2 0.2 {}
T {matches MNCAS2} 4685 665 0 0 0.2 0.2 {}
T {2x MSINKD, 80 uA, 128 um2 since
its offset reaches the input x1.8} 3900 845 0 0 0.2 0.2 {}
T {matches MSINK2} 4675 845 0 0 0.2 0.2 {}
T {8x ibias, 80 uA tail
sets slew with Cc} 4470 240 0 0 0.2 0.2 {}
T {matches MIN1} 4295 468 0 0 0.2 0.2 {}
T {gm for 100 MHz with Cc, 60 um2
for offset, bulk on tail} 4320 505 0 0 0.2 0.2 {}
T {replica of MABN, matches
the branch voltages} 4110 478 0 0 0.2 0.2 {}
T {replica of MABP} 3725 505 0 0 0.2 0.2 {}
T {floating class-AB control,
about 13 uA} 4715 497 0 0 0.2 0.2 {}
T {floating class-AB control,
about 24 uA, own well} 4915 505 0 0 0.2 0.2 {}
T {Miller cap, 0.27 pF with gm of
MIN1 sets the loop bandwidth} 4980 240 0 0 0.2 0.2 {}
T {6.3 kohm, zero near the second
pole for phase margin} 5160 410 0 0 0.2 0.2 {}
T {matches RZP} 5160 475 0 0 0.2 0.2 {}
T {matches CCP} 4980 640 0 0 0.2 0.2 {}
T {1.4 mS at 175 uA for
the second pole} 5550 280 0 0 0.2 0.2 {}
T {2.1 mS at 175 uA, wide so it stays
saturated at 0.2 V out at fast_hot} 5550 605 0 0 0.2 0.2 {}
T {power-down switches} 200 -40 0 0 0.3 0.3 {}
T {bias mirrors} 2440 -40 0 0 0.3 0.3 {}
T {cascode bias} 2920 -40 0 0 0.3 0.3 {}
T {class-AB bias} 3400 -40 0 0 0.3 0.3 {}
T {input pair, folded cascode and class-AB control} 3840 -40 0 0 0.3 0.3 {}
T {Miller compensation and output stage} 4980 -40 0 0 0.3 0.3 {}
N 260 140 270 140 {lab=vdd33}
N 270 140 270 110 {lab=vdd33}
N 270 110 260 110 {lab=vdd33}
N 260 110 260 0 {lab=vdd33}
N 260 170 260 240 {lab=ibias}
N 220 140 180 140 {lab=en33}
N 180 140 180 300 {lab=en33}
N 500 140 510 140 {lab=vdd33}
N 510 140 510 110 {lab=vdd33}
N 510 110 500 110 {lab=vdd33}
N 500 110 500 0 {lab=vdd33}
N 500 170 500 240 {lab=gp}
N 460 140 420 140 {lab=en33}
N 420 140 420 300 {lab=en33}
N 740 140 750 140 {lab=vdd33}
N 750 140 750 110 {lab=vdd33}
N 750 110 740 110 {lab=vdd33}
N 740 110 740 0 {lab=vdd33}
N 740 170 740 240 {lab=yl}
N 700 140 660 140 {lab=en33}
N 660 140 660 300 {lab=en33}
N 980 140 990 140 {lab=vdd33}
N 990 140 990 110 {lab=vdd33}
N 990 110 980 110 {lab=vdd33}
N 980 110 980 0 {lab=vdd33}
N 980 170 980 240 {lab=vbp}
N 940 140 900 140 {lab=en33}
N 900 140 900 300 {lab=en33}
N 1220 140 1230 140 {lab=vdd33}
N 1230 140 1230 110 {lab=vdd33}
N 1230 110 1220 110 {lab=vdd33}
N 1220 110 1220 0 {lab=vdd33}
N 1220 170 1220 240 {lab=pcas}
N 1180 140 1140 140 {lab=en33}
N 1140 140 1140 300 {lab=en33}
N 60 300 180 300 {lab=en33}
N 180 300 420 300 {lab=en33}
N 420 300 660 300 {lab=en33}
N 660 300 900 300 {lab=en33}
N 900 300 1140 300 {lab=en33}
N 260 800 270 800 {lab=vss}
N 270 800 270 830 {lab=vss}
N 270 830 260 830 {lab=vss}
N 260 830 260 960 {lab=vss}
N 260 770 260 700 {lab=nb}
N 220 800 180 800 {lab=en33b}
N 180 800 180 640 {lab=en33b}
N 500 800 510 800 {lab=vss}
N 510 800 510 830 {lab=vss}
N 510 830 500 830 {lab=vss}
N 500 830 500 960 {lab=vss}
N 500 770 500 700 {lab=gn}
N 460 800 420 800 {lab=en33b}
N 420 800 420 640 {lab=en33b}
N 740 800 750 800 {lab=vss}
N 750 800 750 830 {lab=vss}
N 750 830 740 830 {lab=vss}
N 740 830 740 960 {lab=vss}
N 740 770 740 700 {lab=vbn}
N 700 800 660 800 {lab=en33b}
N 660 800 660 640 {lab=en33b}
N 980 800 990 800 {lab=vss}
N 990 800 990 830 {lab=vss}
N 990 830 980 830 {lab=vss}
N 980 830 980 960 {lab=vss}
N 980 770 980 700 {lab=ncas}
N 940 800 900 800 {lab=en33b}
N 900 800 900 640 {lab=en33b}
N 1220 800 1230 800 {lab=vss}
N 1230 800 1230 830 {lab=vss}
N 1230 830 1220 830 {lab=vss}
N 1220 830 1220 960 {lab=vss}
N 1220 770 1220 700 {lab=out}
N 1180 800 1140 800 {lab=en33b}
N 1140 800 1140 640 {lab=en33b}
N 60 640 180 640 {lab=en33b}
N 180 640 420 640 {lab=en33b}
N 420 640 660 640 {lab=en33b}
N 660 640 900 640 {lab=en33b}
N 900 640 1140 640 {lab=en33b}
N 2500 140 2510 140 {lab=vdd33}
N 2510 140 2510 110 {lab=vdd33}
N 2510 110 2500 110 {lab=vdd33}
N 2500 110 2500 0 {lab=vdd33}
N 2460 140 2440 140 {lab=ibias}
N 2440 140 2440 240 {lab=ibias}
N 2440 240 2500 240 {lab=ibias}
N 2500 170 2500 240 {lab=ibias}
N 2500 240 2500 300 {lab=ibias}
N 2500 300 2400 300 {lab=ibias}
N 2740 140 2750 140 {lab=vdd33}
N 2750 140 2750 110 {lab=vdd33}
N 2750 110 2740 110 {lab=vdd33}
N 2740 110 2740 0 {lab=vdd33}
N 2740 800 2750 800 {lab=vss}
N 2750 800 2750 830 {lab=vss}
N 2750 830 2740 830 {lab=vss}
N 2740 830 2740 960 {lab=vss}
N 2740 170 2740 700 {lab=nb}
N 2740 700 2740 770 {lab=nb}
N 2700 800 2660 800 {lab=nb}
N 2660 800 2660 700 {lab=nb}
N 2660 700 2740 700 {lab=nb}
N 2980 140 2990 140 {lab=vdd33}
N 2990 140 2990 110 {lab=vdd33}
N 2990 110 2980 110 {lab=vdd33}
N 2980 110 2980 0 {lab=vdd33}
N 2980 800 2990 800 {lab=vss}
N 2990 800 2990 830 {lab=vss}
N 2990 830 2980 830 {lab=vss}
N 2980 830 2980 960 {lab=vss}
N 2980 170 2980 700 {lab=ncas}
N 2980 700 2980 770 {lab=ncas}
N 2940 800 2900 800 {lab=ncas}
N 2900 800 2900 700 {lab=ncas}
N 2900 700 2980 700 {lab=ncas}
N 3220 140 3230 140 {lab=vdd33}
N 3230 140 3230 110 {lab=vdd33}
N 3230 110 3220 110 {lab=vdd33}
N 3220 110 3220 0 {lab=vdd33}
N 3220 800 3230 800 {lab=vss}
N 3230 800 3230 830 {lab=vss}
N 3230 830 3220 830 {lab=vss}
N 3220 830 3220 960 {lab=vss}
N 3220 170 3220 240 {lab=pcas}
N 3220 240 3220 770 {lab=pcas}
N 3180 140 3140 140 {lab=pcas}
N 3140 140 3140 240 {lab=pcas}
N 3140 240 3220 240 {lab=pcas}
N 3460 140 3470 140 {lab=vdd33}
N 3470 140 3470 110 {lab=vdd33}
N 3470 110 3460 110 {lab=vdd33}
N 3460 110 3460 0 {lab=vdd33}
N 3460 800 3470 800 {lab=vss}
N 3470 800 3470 830 {lab=vss}
N 3470 830 3460 830 {lab=vss}
N 3460 830 3460 960 {lab=vss}
N 3460 620 3470 620 {lab=vss}
N 3470 620 3470 800 {lab=vss}
N 3460 170 3460 540 {lab=vbn}
N 3460 540 3460 590 {lab=vbn}
N 3420 620 3380 620 {lab=vbn}
N 3380 620 3380 540 {lab=vbn}
N 3380 540 3460 540 {lab=vbn}
N 3460 650 3460 710 {lab=sn}
N 3460 710 3460 770 {lab=sn}
N 3420 800 3380 800 {lab=sn}
N 3380 800 3380 710 {lab=sn}
N 3380 710 3460 710 {lab=sn}
N 3700 140 3710 140 {lab=vdd33}
N 3710 140 3710 110 {lab=vdd33}
N 3710 110 3700 110 {lab=vdd33}
N 3700 110 3700 0 {lab=vdd33}
N 3700 300 3710 300 {lab=sp}
N 3710 300 3710 270 {lab=sp}
N 3710 270 3700 270 {lab=sp}
N 3700 800 3710 800 {lab=vss}
N 3710 800 3710 830 {lab=vss}
N 3710 830 3700 830 {lab=vss}
N 3700 830 3700 960 {lab=vss}
N 3700 170 3700 240 {lab=sp}
N 3700 240 3700 270 {lab=sp}
N 3660 140 3620 140 {lab=sp}
N 3620 140 3620 240 {lab=sp}
N 3620 240 3700 240 {lab=sp}
N 3700 330 3700 400 {lab=vbp}
N 3700 400 3700 770 {lab=vbp}
N 3660 300 3620 300 {lab=vbp}
N 3620 300 3620 400 {lab=vbp}
N 3620 400 3700 400 {lab=vbp}
N 4060 140 4050 140 {lab=vdd33}
N 4050 140 4050 110 {lab=vdd33}
N 4050 110 4060 110 {lab=vdd33}
N 4060 110 4060 0 {lab=vdd33}
N 4660 140 4670 140 {lab=vdd33}
N 4670 140 4670 110 {lab=vdd33}
N 4670 110 4660 110 {lab=vdd33}
N 4660 110 4660 0 {lab=vdd33}
N 4060 800 4050 800 {lab=vss}
N 4050 800 4050 830 {lab=vss}
N 4050 830 4060 830 {lab=vss}
N 4060 830 4060 960 {lab=vss}
N 4660 800 4670 800 {lab=vss}
N 4670 800 4670 830 {lab=vss}
N 4670 830 4660 830 {lab=vss}
N 4660 830 4660 960 {lab=vss}
N 4060 620 4050 620 {lab=vss}
N 4050 620 4050 800 {lab=vss}
N 4660 620 4670 620 {lab=vss}
N 4670 620 4670 800 {lab=vss}
N 4060 300 4050 300 {lab=vdd33}
N 4050 300 4050 350 {lab=vdd33}
N 4660 300 4670 300 {lab=vdd33}
N 4670 300 4670 350 {lab=vdd33}
N 4100 140 4160 140 {lab=yl}
N 4160 140 4620 140 {lab=yl}
N 4160 140 4160 380 {lab=yl}
N 4160 380 4060 380 {lab=yl}
N 4060 170 4060 270 {lab=zl}
N 4660 170 4660 270 {lab=zr}
N 4100 800 4360 800 {lab=nb}
N 4360 800 4620 800 {lab=nb}
N 4060 650 4060 700 {lab=d2}
N 4060 700 4060 770 {lab=d2}
N 4660 650 4660 700 {lab=d1}
N 4660 700 4660 770 {lab=d1}
N 4380 260 4390 260 {lab=vdd33}
N 4390 260 4390 230 {lab=vdd33}
N 4390 230 4380 230 {lab=vdd33}
N 4380 230 4380 0 {lab=vdd33}
N 4280 420 4290 420 {lab=tail}
N 4290 420 4290 390 {lab=tail}
N 4290 390 4280 390 {lab=tail}
N 4480 420 4470 420 {lab=tail}
N 4470 420 4470 390 {lab=tail}
N 4470 390 4480 390 {lab=tail}
N 4380 290 4380 340 {lab=tail}
N 4280 390 4280 340 {lab=tail}
N 4280 340 4380 340 {lab=tail}
N 4380 340 4480 340 {lab=tail}
N 4480 340 4480 390 {lab=tail}
N 4180 420 4240 420 {lab=fb}
N 4520 420 4560 420 {lab=inp}
N 4280 450 4280 700 {lab=d2}
N 4280 700 4060 700 {lab=d2}
N 4480 450 4480 700 {lab=d1}
N 4480 700 4660 700 {lab=d1}
N 4060 460 4050 460 {lab=vss}
N 4050 460 4050 510 {lab=vss}
N 4660 460 4670 460 {lab=vss}
N 4670 460 4670 510 {lab=vss}
N 3820 460 3810 460 {lab=yl}
N 3810 460 3810 430 {lab=yl}
N 3810 430 3820 430 {lab=yl}
N 4900 460 4910 460 {lab=gp}
N 4910 460 4910 430 {lab=gp}
N 4910 430 4900 430 {lab=gp}
N 4060 330 4060 380 {lab=yl}
N 4060 380 4060 400 {lab=yl}
N 4060 400 4060 430 {lab=yl}
N 3820 430 3820 400 {lab=yl}
N 3820 400 4060 400 {lab=yl}
N 4060 490 4060 540 {lab=xl}
N 4060 540 4060 590 {lab=xl}
N 3820 490 3820 540 {lab=xl}
N 3820 540 4060 540 {lab=xl}
N 4660 330 4660 400 {lab=gp}
N 4660 400 4660 430 {lab=gp}
N 4900 430 4900 400 {lab=gp}
N 4900 400 4660 400 {lab=gp}
N 4660 490 4660 540 {lab=gn}
N 4660 540 4660 590 {lab=gn}
N 4900 490 4900 540 {lab=gn}
N 4900 540 4660 540 {lab=gn}
N 5460 300 5470 300 {lab=vdd33}
N 5470 300 5470 270 {lab=vdd33}
N 5470 270 5460 270 {lab=vdd33}
N 5460 270 5460 0 {lab=vdd33}
N 5460 620 5470 620 {lab=vss}
N 5470 620 5470 650 {lab=vss}
N 5470 650 5460 650 {lab=vss}
N 5460 650 5460 960 {lab=vss}
N 4900 400 4960 400 {lab=gp}
N 4960 400 4960 300 {lab=gp}
N 4960 300 5060 300 {lab=gp}
N 5060 300 5420 300 {lab=gp}
N 4900 540 4960 540 {lab=gn}
N 4960 540 4960 620 {lab=gn}
N 4960 620 5060 620 {lab=gn}
N 5060 620 5420 620 {lab=gn}
N 5060 360 5060 400 {lab=ccp}
N 5060 520 5060 560 {lab=ccn}
N 5460 330 5460 460 {lab=out}
N 5460 460 5460 590 {lab=out}
N 5060 460 5460 460 {lab=out}
N 5460 460 5660 460 {lab=out}
N 1460 140 1470 140 {lab=vdd33}
N 1470 140 1470 110 {lab=vdd33}
N 1470 110 1460 110 {lab=vdd33}
N 1460 110 1460 0 {lab=vdd33}
N 1460 170 1460 240 {lab=zl}
N 1420 140 1380 140 {lab=en33}
N 1380 140 1380 300 {lab=en33}
N 1140 300 1380 300 {lab=en33}
N 1700 140 1710 140 {lab=vdd33}
N 1710 140 1710 110 {lab=vdd33}
N 1710 110 1700 110 {lab=vdd33}
N 1700 110 1700 0 {lab=vdd33}
N 1700 170 1700 240 {lab=zr}
N 1660 140 1620 140 {lab=en33}
N 1620 140 1620 300 {lab=en33}
N 1380 300 1620 300 {lab=en33}
N 1940 140 1950 140 {lab=vdd33}
N 1950 140 1950 110 {lab=vdd33}
N 1950 110 1940 110 {lab=vdd33}
N 1940 110 1940 0 {lab=vdd33}
N 1940 170 1940 240 {lab=xl}
N 1900 140 1860 140 {lab=en33}
N 1860 140 1860 300 {lab=en33}
N 1620 300 1860 300 {lab=en33}
N 2180 140 2190 140 {lab=vdd33}
N 2190 140 2190 110 {lab=vdd33}
N 2190 110 2180 110 {lab=vdd33}
N 2180 110 2180 0 {lab=vdd33}
N 2180 170 2180 240 {lab=tail}
N 2140 140 2100 140 {lab=en33}
N 2100 140 2100 300 {lab=en33}
N 1860 300 2100 300 {lab=en33}
N 40 0 260 0 {lab=vdd33}
N 260 0 500 0 {lab=vdd33}
N 500 0 740 0 {lab=vdd33}
N 740 0 980 0 {lab=vdd33}
N 980 0 1220 0 {lab=vdd33}
N 1220 0 1460 0 {lab=vdd33}
N 1460 0 1700 0 {lab=vdd33}
N 1700 0 1940 0 {lab=vdd33}
N 1940 0 2180 0 {lab=vdd33}
N 2180 0 2500 0 {lab=vdd33}
N 2500 0 2740 0 {lab=vdd33}
N 2740 0 2980 0 {lab=vdd33}
N 2980 0 3220 0 {lab=vdd33}
N 3220 0 3460 0 {lab=vdd33}
N 3460 0 3700 0 {lab=vdd33}
N 3700 0 4060 0 {lab=vdd33}
N 4060 0 4380 0 {lab=vdd33}
N 4380 0 4660 0 {lab=vdd33}
N 4660 0 5460 0 {lab=vdd33}
N 40 960 260 960 {lab=vss}
N 260 960 500 960 {lab=vss}
N 500 960 740 960 {lab=vss}
N 740 960 980 960 {lab=vss}
N 980 960 1220 960 {lab=vss}
N 1220 960 2740 960 {lab=vss}
N 2740 960 2980 960 {lab=vss}
N 2980 960 3220 960 {lab=vss}
N 3220 960 3460 960 {lab=vss}
N 3460 960 3700 960 {lab=vss}
N 3700 960 4060 960 {lab=vss}
N 4060 960 4660 960 {lab=vss}
N 4660 960 5460 960 {lab=vss}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd33}
C {iopin.sym} 40 960 0 1 {name=p2 lab=vss}
C {ipin.sym} 60 300 0 0 {name=p3 lab=en33}
C {ipin.sym} 60 640 0 0 {name=p4 lab=en33b}
C {ipin.sym} 2400 300 0 0 {name=p5 lab=ibias}
C {ipin.sym} 4560 420 0 1 {name=p6 lab=inp}
C {ipin.sym} 4180 420 0 0 {name=p7 lab=fb}
C {opin.sym} 5660 460 0 0 {name=p8 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 140 0 0 {name=MOFF1 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 240 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 140 0 0 {name=MOFF2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 240 0 1 {name=l2 sig_type=std_logic lab=gp}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 140 0 0 {name=MOFF3 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 240 0 1 {name=l3 sig_type=std_logic lab=yl}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 140 0 0 {name=MOFF4 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 240 0 1 {name=l4 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 140 0 0 {name=MOFF5 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 240 0 1 {name=l5 sig_type=std_logic lab=pcas}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 800 0 0 {name=MOFF6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 700 0 1 {name=l6 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 800 0 0 {name=MOFF7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 700 0 1 {name=l7 sig_type=std_logic lab=gn}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=MOFF8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 700 0 1 {name=l8 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 800 0 0 {name=MOFF9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 700 0 1 {name=l9 sig_type=std_logic lab=ncas}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=MPULL l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 700 0 1 {name=l10 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 140 0 0 {name=MBIAS l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 140 0 0 {name=MBN l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2700 140 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 800 0 0 {name=MSINKD l=2u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 140 0 0 {name=MBNC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 140 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 800 0 0 {name=MNCASD l=1.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 140 0 0 {name=MPCASD l=1u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 800 0 0 {name=MPCASI l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 800 0 0 {name=l13 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_hv_pmos.sym} 3440 140 0 0 {name=MBAB l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 140 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 3440 620 0 0 {name=MABND2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3440 800 0 0 {name=MABND1 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3680 140 0 0 {name=MABPD1 l=0.4u w=6.67u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3680 300 0 0 {name=MABPD2 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 800 0 0 {name=MABPI l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3660 800 0 0 {name=l15 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_hv_pmos.sym} 4080 140 0 1 {name=MTOP2 l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4640 140 0 0 {name=MTOP1 l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4080 300 0 1 {name=MPCAS2 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4640 300 0 0 {name=MPCAS1 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4080 620 0 1 {name=MNCAS2 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4640 620 0 0 {name=MNCAS1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4080 800 0 1 {name=MSINK2 l=2u w=64u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4640 800 0 0 {name=MSINK1 l=2u w=64u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4100 300 0 1 {name=l16 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 4620 300 0 0 {name=l17 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 4050 350 0 0 {name=l18 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 4670 350 0 1 {name=l19 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 4100 620 0 1 {name=l20 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 4620 620 0 0 {name=l21 sig_type=std_logic lab=ncas}
C {sg13g2_pr/sg13_hv_pmos.sym} 4360 260 0 0 {name=MTAIL l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4340 260 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 4260 420 0 0 {name=MIN2 l=1u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 420 0 1 {name=MIN1 l=1u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4080 460 0 1 {name=MREPN l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3840 460 0 1 {name=MREPP l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4640 460 0 0 {name=MABN l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 4880 460 0 0 {name=MABP l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4050 510 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4670 510 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4100 460 0 1 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3860 460 0 1 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4620 460 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4860 460 0 0 {name=l28 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 5440 300 0 0 {name=MPOUT l=0.4u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 5440 620 0 0 {name=MNOUT l=0.45u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5060 330 2 0 {name=CCP model=cap_cmim w=13.3u l=13.3u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 5060 430 2 1 {name=RZP w=1u l=24u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 5060 490 0 0 {name=RZN w=1u l=24u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 5060 590 0 1 {name=CCN model=cap_cmim w=13.3u l=13.3u m=1 spiceprefix=X}
C {lab_wire.sym} 2740 500 0 0 {name=l29 sig_type=std_logic lab=nb}
C {lab_wire.sym} 2980 500 0 0 {name=l30 sig_type=std_logic lab=ncas}
C {lab_wire.sym} 3220 500 0 0 {name=l31 sig_type=std_logic lab=pcas}
C {lab_wire.sym} 3460 360 0 0 {name=l32 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 3460 690 0 0 {name=l33 sig_type=std_logic lab=sn}
C {lab_wire.sym} 3700 220 0 0 {name=l34 sig_type=std_logic lab=sp}
C {lab_wire.sym} 3700 600 0 0 {name=l35 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 4260 140 0 0 {name=l36 sig_type=std_logic lab=yl}
C {lab_wire.sym} 4060 240 0 0 {name=l37 sig_type=std_logic lab=zl}
C {lab_wire.sym} 4660 240 0 0 {name=l38 sig_type=std_logic lab=zr}
C {lab_wire.sym} 4330 340 0 0 {name=l39 sig_type=std_logic lab=tail}
C {lab_wire.sym} 4160 700 0 0 {name=l40 sig_type=std_logic lab=d2}
C {lab_wire.sym} 4580 700 0 0 {name=l41 sig_type=std_logic lab=d1}
C {lab_wire.sym} 4230 800 0 0 {name=l42 sig_type=std_logic lab=nb}
C {lab_wire.sym} 3920 540 0 0 {name=l43 sig_type=std_logic lab=xl}
C {lab_wire.sym} 4760 400 0 0 {name=l44 sig_type=std_logic lab=gp}
C {lab_wire.sym} 4760 540 0 0 {name=l45 sig_type=std_logic lab=gn}
C {lab_wire.sym} 5060 385 0 0 {name=l46 sig_type=std_logic lab=ccp}
C {lab_wire.sym} 5060 545 0 0 {name=l47 sig_type=std_logic lab=ccn}
C {lab_wire.sym} 5260 460 0 0 {name=l48 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 140 0 0 {name=MOFF10 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 240 0 1 {name=l60 sig_type=std_logic lab=zl}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 140 0 0 {name=MOFF11 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 240 0 1 {name=l61 sig_type=std_logic lab=zr}
C {sg13g2_pr/sg13_hv_pmos.sym} 1920 140 0 0 {name=MOFF12 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 240 0 1 {name=l62 sig_type=std_logic lab=xl}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 140 0 0 {name=MOFF13 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 240 0 1 {name=l63 sig_type=std_logic lab=tail}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {SULCA output buffer} 40 -120 0 0 0.5 0.5 {}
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
mirror accuracy} 1555 185 0 0 0.2 0.2 {}
T {1x ibias into the
sink diode} 1795 185 0 0 0.2 0.2 {}
T {sink reference, 10 uA
at low overdrive} 1795 845 0 0 0.2 0.2 {}
T {1x ibias into the nmos
cascode bias} 2035 185 0 0 0.2 0.2 {}
T {puts d1 and d2 near 0.33 V,
under gn less two Vdsat at fast_hot} 2035 845 0 0 0.2 0.2 {}
T {weak diode, keeps the
top mirror saturated} 2275 185 0 0 0.2 0.2 {}
T {1x sink for the pmos
cascode bias} 2275 845 0 0 0.2 0.2 {}
T {1x ibias into the nmos
class-AB stack} 2515 185 0 0 0.2 0.2 {}
T {matches MABN at the same
current density} 2515 665 0 0 0.2 0.2 {}
T {1/12 of MNOUT, sets its
quiescent current} 2515 845 0 0 0.2 0.2 {}
T {1/12 of MPOUT, sets its
quiescent current} 2755 185 0 0 0.2 0.2 {}
T {matches MABP at the same
current density} 2755 345 0 0 0.2 0.2 {}
T {1x sink for the pmos
class-AB stack} 2755 845 0 0 0.2 0.2 {}
T {mirror of the left branch, long L,
wide so its cascode keeps 0.3 V} 2945 185 0 0 0.2 0.2 {}
T {matches MTOP2} 3715 185 0 0 0.2 0.2 {}
T {40 uA cascode,
short L for speed} 2915 285 0 0 0.2 0.2 {}
T {matches MPCAS2} 3790 290 0 0 0.2 0.2 {}
T {40 uA branch at
low overdrive} 3000 665 0 0 0.2 0.2 {}
T {matches MNCAS2} 3725 665 0 0 0.2 0.2 {}
T {8x, 80 uA, folds 40 uA tail
plus 40 uA branch} 2940 845 0 0 0.2 0.2 {}
T {matches MSINK2} 3715 845 0 0 0.2 0.2 {}
T {8x ibias, 80 uA tail
sets slew with Cc} 3510 240 0 0 0.2 0.2 {}
T {matches MIN1} 3335 468 0 0 0.2 0.2 {}
T {gm for 100 MHz with Cc, bulk
on tail for low input C} 3360 505 0 0 0.2 0.2 {}
T {replica of MABN, matches
the branch voltages} 3150 478 0 0 0.2 0.2 {}
T {replica of MABP} 2765 505 0 0 0.2 0.2 {}
T {floating class-AB control,
about 13 uA} 3755 497 0 0 0.2 0.2 {}
T {floating class-AB control,
about 24 uA, own well} 3955 505 0 0 0.2 0.2 {}
T {Miller cap, 0.25 pF with gm of
MIN1 sets the loop bandwidth} 4020 240 0 0 0.2 0.2 {}
T {6.3 kohm, zero near the second
pole for phase margin} 4200 410 0 0 0.2 0.2 {}
T {matches RZP} 4200 475 0 0 0.2 0.2 {}
T {matches CCP} 4020 640 0 0 0.2 0.2 {}
T {1.4 mS at 175 uA for
the second pole} 4590 280 0 0 0.2 0.2 {}
T {2.1 mS at 175 uA, wide so it stays
saturated at 0.2 V out at fast_hot} 4590 605 0 0 0.2 0.2 {}
T {power-down switches} 200 -40 0 0 0.3 0.3 {}
T {bias mirrors} 1480 -40 0 0 0.3 0.3 {}
T {cascode bias} 1960 -40 0 0 0.3 0.3 {}
T {class-AB bias} 2440 -40 0 0 0.3 0.3 {}
T {input pair, folded cascode and class-AB control} 2880 -40 0 0 0.3 0.3 {}
T {Miller compensation and output stage} 4020 -40 0 0 0.3 0.3 {}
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
N 1540 140 1550 140 {lab=vdd33}
N 1550 140 1550 110 {lab=vdd33}
N 1550 110 1540 110 {lab=vdd33}
N 1540 110 1540 0 {lab=vdd33}
N 1500 140 1480 140 {lab=ibias}
N 1480 140 1480 240 {lab=ibias}
N 1480 240 1540 240 {lab=ibias}
N 1540 170 1540 240 {lab=ibias}
N 1540 240 1540 300 {lab=ibias}
N 1540 300 1440 300 {lab=ibias}
N 1780 140 1790 140 {lab=vdd33}
N 1790 140 1790 110 {lab=vdd33}
N 1790 110 1780 110 {lab=vdd33}
N 1780 110 1780 0 {lab=vdd33}
N 1780 800 1790 800 {lab=vss}
N 1790 800 1790 830 {lab=vss}
N 1790 830 1780 830 {lab=vss}
N 1780 830 1780 960 {lab=vss}
N 1780 170 1780 700 {lab=nb}
N 1780 700 1780 770 {lab=nb}
N 1740 800 1700 800 {lab=nb}
N 1700 800 1700 700 {lab=nb}
N 1700 700 1780 700 {lab=nb}
N 2020 140 2030 140 {lab=vdd33}
N 2030 140 2030 110 {lab=vdd33}
N 2030 110 2020 110 {lab=vdd33}
N 2020 110 2020 0 {lab=vdd33}
N 2020 800 2030 800 {lab=vss}
N 2030 800 2030 830 {lab=vss}
N 2030 830 2020 830 {lab=vss}
N 2020 830 2020 960 {lab=vss}
N 2020 170 2020 700 {lab=ncas}
N 2020 700 2020 770 {lab=ncas}
N 1980 800 1940 800 {lab=ncas}
N 1940 800 1940 700 {lab=ncas}
N 1940 700 2020 700 {lab=ncas}
N 2260 140 2270 140 {lab=vdd33}
N 2270 140 2270 110 {lab=vdd33}
N 2270 110 2260 110 {lab=vdd33}
N 2260 110 2260 0 {lab=vdd33}
N 2260 800 2270 800 {lab=vss}
N 2270 800 2270 830 {lab=vss}
N 2270 830 2260 830 {lab=vss}
N 2260 830 2260 960 {lab=vss}
N 2260 170 2260 240 {lab=pcas}
N 2260 240 2260 770 {lab=pcas}
N 2220 140 2180 140 {lab=pcas}
N 2180 140 2180 240 {lab=pcas}
N 2180 240 2260 240 {lab=pcas}
N 2500 140 2510 140 {lab=vdd33}
N 2510 140 2510 110 {lab=vdd33}
N 2510 110 2500 110 {lab=vdd33}
N 2500 110 2500 0 {lab=vdd33}
N 2500 800 2510 800 {lab=vss}
N 2510 800 2510 830 {lab=vss}
N 2510 830 2500 830 {lab=vss}
N 2500 830 2500 960 {lab=vss}
N 2500 620 2510 620 {lab=vss}
N 2510 620 2510 800 {lab=vss}
N 2500 170 2500 540 {lab=vbn}
N 2500 540 2500 590 {lab=vbn}
N 2460 620 2420 620 {lab=vbn}
N 2420 620 2420 540 {lab=vbn}
N 2420 540 2500 540 {lab=vbn}
N 2500 650 2500 710 {lab=sn}
N 2500 710 2500 770 {lab=sn}
N 2460 800 2420 800 {lab=sn}
N 2420 800 2420 710 {lab=sn}
N 2420 710 2500 710 {lab=sn}
N 2740 140 2750 140 {lab=vdd33}
N 2750 140 2750 110 {lab=vdd33}
N 2750 110 2740 110 {lab=vdd33}
N 2740 110 2740 0 {lab=vdd33}
N 2740 300 2750 300 {lab=sp}
N 2750 300 2750 270 {lab=sp}
N 2750 270 2740 270 {lab=sp}
N 2740 800 2750 800 {lab=vss}
N 2750 800 2750 830 {lab=vss}
N 2750 830 2740 830 {lab=vss}
N 2740 830 2740 960 {lab=vss}
N 2740 170 2740 240 {lab=sp}
N 2740 240 2740 270 {lab=sp}
N 2700 140 2660 140 {lab=sp}
N 2660 140 2660 240 {lab=sp}
N 2660 240 2740 240 {lab=sp}
N 2740 330 2740 400 {lab=vbp}
N 2740 400 2740 770 {lab=vbp}
N 2700 300 2660 300 {lab=vbp}
N 2660 300 2660 400 {lab=vbp}
N 2660 400 2740 400 {lab=vbp}
N 3100 140 3090 140 {lab=vdd33}
N 3090 140 3090 110 {lab=vdd33}
N 3090 110 3100 110 {lab=vdd33}
N 3100 110 3100 0 {lab=vdd33}
N 3700 140 3710 140 {lab=vdd33}
N 3710 140 3710 110 {lab=vdd33}
N 3710 110 3700 110 {lab=vdd33}
N 3700 110 3700 0 {lab=vdd33}
N 3100 800 3090 800 {lab=vss}
N 3090 800 3090 830 {lab=vss}
N 3090 830 3100 830 {lab=vss}
N 3100 830 3100 960 {lab=vss}
N 3700 800 3710 800 {lab=vss}
N 3710 800 3710 830 {lab=vss}
N 3710 830 3700 830 {lab=vss}
N 3700 830 3700 960 {lab=vss}
N 3100 620 3090 620 {lab=vss}
N 3090 620 3090 800 {lab=vss}
N 3700 620 3710 620 {lab=vss}
N 3710 620 3710 800 {lab=vss}
N 3100 300 3090 300 {lab=vdd33}
N 3090 300 3090 350 {lab=vdd33}
N 3700 300 3710 300 {lab=vdd33}
N 3710 300 3710 350 {lab=vdd33}
N 3140 140 3200 140 {lab=yl}
N 3200 140 3660 140 {lab=yl}
N 3200 140 3200 380 {lab=yl}
N 3200 380 3100 380 {lab=yl}
N 3100 170 3100 270 {lab=zl}
N 3700 170 3700 270 {lab=zr}
N 3140 800 3400 800 {lab=nb}
N 3400 800 3660 800 {lab=nb}
N 3100 650 3100 700 {lab=d2}
N 3100 700 3100 770 {lab=d2}
N 3700 650 3700 700 {lab=d1}
N 3700 700 3700 770 {lab=d1}
N 3420 260 3430 260 {lab=vdd33}
N 3430 260 3430 230 {lab=vdd33}
N 3430 230 3420 230 {lab=vdd33}
N 3420 230 3420 0 {lab=vdd33}
N 3320 420 3330 420 {lab=tail}
N 3330 420 3330 390 {lab=tail}
N 3330 390 3320 390 {lab=tail}
N 3520 420 3510 420 {lab=tail}
N 3510 420 3510 390 {lab=tail}
N 3510 390 3520 390 {lab=tail}
N 3420 290 3420 340 {lab=tail}
N 3320 390 3320 340 {lab=tail}
N 3320 340 3420 340 {lab=tail}
N 3420 340 3520 340 {lab=tail}
N 3520 340 3520 390 {lab=tail}
N 3220 420 3280 420 {lab=fb}
N 3560 420 3600 420 {lab=inp}
N 3320 450 3320 700 {lab=d2}
N 3320 700 3100 700 {lab=d2}
N 3520 450 3520 700 {lab=d1}
N 3520 700 3700 700 {lab=d1}
N 3100 460 3090 460 {lab=vss}
N 3090 460 3090 510 {lab=vss}
N 3700 460 3710 460 {lab=vss}
N 3710 460 3710 510 {lab=vss}
N 2860 460 2850 460 {lab=yl}
N 2850 460 2850 430 {lab=yl}
N 2850 430 2860 430 {lab=yl}
N 3940 460 3950 460 {lab=gp}
N 3950 460 3950 430 {lab=gp}
N 3950 430 3940 430 {lab=gp}
N 3100 330 3100 380 {lab=yl}
N 3100 380 3100 400 {lab=yl}
N 3100 400 3100 430 {lab=yl}
N 2860 430 2860 400 {lab=yl}
N 2860 400 3100 400 {lab=yl}
N 3100 490 3100 540 {lab=xl}
N 3100 540 3100 590 {lab=xl}
N 2860 490 2860 540 {lab=xl}
N 2860 540 3100 540 {lab=xl}
N 3700 330 3700 400 {lab=gp}
N 3700 400 3700 430 {lab=gp}
N 3940 430 3940 400 {lab=gp}
N 3940 400 3700 400 {lab=gp}
N 3700 490 3700 540 {lab=gn}
N 3700 540 3700 590 {lab=gn}
N 3940 490 3940 540 {lab=gn}
N 3940 540 3700 540 {lab=gn}
N 4500 300 4510 300 {lab=vdd33}
N 4510 300 4510 270 {lab=vdd33}
N 4510 270 4500 270 {lab=vdd33}
N 4500 270 4500 0 {lab=vdd33}
N 4500 620 4510 620 {lab=vss}
N 4510 620 4510 650 {lab=vss}
N 4510 650 4500 650 {lab=vss}
N 4500 650 4500 960 {lab=vss}
N 3940 400 4000 400 {lab=gp}
N 4000 400 4000 300 {lab=gp}
N 4000 300 4100 300 {lab=gp}
N 4100 300 4460 300 {lab=gp}
N 3940 540 4000 540 {lab=gn}
N 4000 540 4000 620 {lab=gn}
N 4000 620 4100 620 {lab=gn}
N 4100 620 4460 620 {lab=gn}
N 4100 360 4100 400 {lab=ccp}
N 4100 520 4100 560 {lab=ccn}
N 4500 330 4500 460 {lab=out}
N 4500 460 4500 590 {lab=out}
N 4100 460 4500 460 {lab=out}
N 4500 460 4700 460 {lab=out}
N 40 0 260 0 {lab=vdd33}
N 260 0 500 0 {lab=vdd33}
N 500 0 740 0 {lab=vdd33}
N 740 0 980 0 {lab=vdd33}
N 980 0 1220 0 {lab=vdd33}
N 1220 0 1540 0 {lab=vdd33}
N 1540 0 1780 0 {lab=vdd33}
N 1780 0 2020 0 {lab=vdd33}
N 2020 0 2260 0 {lab=vdd33}
N 2260 0 2500 0 {lab=vdd33}
N 2500 0 2740 0 {lab=vdd33}
N 2740 0 3100 0 {lab=vdd33}
N 3100 0 3420 0 {lab=vdd33}
N 3420 0 3700 0 {lab=vdd33}
N 3700 0 4500 0 {lab=vdd33}
N 40 960 260 960 {lab=vss}
N 260 960 500 960 {lab=vss}
N 500 960 740 960 {lab=vss}
N 740 960 980 960 {lab=vss}
N 980 960 1220 960 {lab=vss}
N 1220 960 1780 960 {lab=vss}
N 1780 960 2020 960 {lab=vss}
N 2020 960 2260 960 {lab=vss}
N 2260 960 2500 960 {lab=vss}
N 2500 960 2740 960 {lab=vss}
N 2740 960 3100 960 {lab=vss}
N 3100 960 3700 960 {lab=vss}
N 3700 960 4500 960 {lab=vss}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd33}
C {iopin.sym} 40 960 0 1 {name=p2 lab=vss}
C {ipin.sym} 60 300 0 0 {name=p3 lab=en33}
C {ipin.sym} 60 640 0 0 {name=p4 lab=en33b}
C {ipin.sym} 1440 300 0 0 {name=p5 lab=ibias}
C {ipin.sym} 3600 420 0 1 {name=p6 lab=inp}
C {ipin.sym} 3220 420 0 0 {name=p7 lab=fb}
C {opin.sym} 4700 460 0 0 {name=p8 lab=out}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 140 0 0 {name=MBIAS l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 140 0 0 {name=MBN l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 140 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 800 0 0 {name=MSINKD l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 140 0 0 {name=MBNC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 140 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 800 0 0 {name=MNCASD l=1.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 140 0 0 {name=MPCASD l=1u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 800 0 0 {name=MPCASI l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 800 0 0 {name=l13 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 140 0 0 {name=MBAB l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 140 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 620 0 0 {name=MABND2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 800 0 0 {name=MABND1 l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 140 0 0 {name=MABPD1 l=0.4u w=6.67u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2720 300 0 0 {name=MABPD2 l=0.4u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 800 0 0 {name=MABPI l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2700 800 0 0 {name=l15 sig_type=std_logic lab=nb}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 140 0 1 {name=MTOP2 l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3680 140 0 0 {name=MTOP1 l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3120 300 0 1 {name=MPCAS2 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3680 300 0 0 {name=MPCAS1 l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 620 0 1 {name=MNCAS2 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 620 0 0 {name=MNCAS1 l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 800 0 1 {name=MSINK2 l=1u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 800 0 0 {name=MSINK1 l=1u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3140 300 0 1 {name=l16 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 3660 300 0 0 {name=l17 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 3090 350 0 0 {name=l18 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 3710 350 0 1 {name=l19 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 3140 620 0 1 {name=l20 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 3660 620 0 0 {name=l21 sig_type=std_logic lab=ncas}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 260 0 0 {name=MTAIL l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 260 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 420 0 0 {name=MIN2 l=0.5u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3540 420 0 1 {name=MIN1 l=0.5u w=30u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 460 0 1 {name=MREPN l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 460 0 1 {name=MREPP l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3680 460 0 0 {name=MABN l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3920 460 0 0 {name=MABP l=0.4u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3090 510 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3710 510 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3140 460 0 1 {name=l25 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2900 460 0 1 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3660 460 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3900 460 0 0 {name=l28 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 4480 300 0 0 {name=MPOUT l=0.4u w=80u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 4480 620 0 0 {name=MNOUT l=0.45u w=60u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4100 330 2 0 {name=CCP model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 4100 430 2 1 {name=RZP w=1u l=24u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4100 490 0 0 {name=RZN w=1u l=24u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 4100 590 0 1 {name=CCN model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_wire.sym} 1780 500 0 0 {name=l29 sig_type=std_logic lab=nb}
C {lab_wire.sym} 2020 500 0 0 {name=l30 sig_type=std_logic lab=ncas}
C {lab_wire.sym} 2260 500 0 0 {name=l31 sig_type=std_logic lab=pcas}
C {lab_wire.sym} 2500 360 0 0 {name=l32 sig_type=std_logic lab=vbn}
C {lab_wire.sym} 2500 690 0 0 {name=l33 sig_type=std_logic lab=sn}
C {lab_wire.sym} 2740 220 0 0 {name=l34 sig_type=std_logic lab=sp}
C {lab_wire.sym} 2740 600 0 0 {name=l35 sig_type=std_logic lab=vbp}
C {lab_wire.sym} 3300 140 0 0 {name=l36 sig_type=std_logic lab=yl}
C {lab_wire.sym} 3100 240 0 0 {name=l37 sig_type=std_logic lab=zl}
C {lab_wire.sym} 3700 240 0 0 {name=l38 sig_type=std_logic lab=zr}
C {lab_wire.sym} 3370 340 0 0 {name=l39 sig_type=std_logic lab=tail}
C {lab_wire.sym} 3200 700 0 0 {name=l40 sig_type=std_logic lab=d2}
C {lab_wire.sym} 3620 700 0 0 {name=l41 sig_type=std_logic lab=d1}
C {lab_wire.sym} 3270 800 0 0 {name=l42 sig_type=std_logic lab=nb}
C {lab_wire.sym} 2960 540 0 0 {name=l43 sig_type=std_logic lab=xl}
C {lab_wire.sym} 3800 400 0 0 {name=l44 sig_type=std_logic lab=gp}
C {lab_wire.sym} 3800 540 0 0 {name=l45 sig_type=std_logic lab=gn}
C {lab_wire.sym} 4100 385 0 0 {name=l46 sig_type=std_logic lab=ccp}
C {lab_wire.sym} 4100 545 0 0 {name=l47 sig_type=std_logic lab=ccn}
C {lab_wire.sym} 4300 460 0 0 {name=l48 sig_type=std_logic lab=out}

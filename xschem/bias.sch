v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {SULCA bias} 40 -120 0 0 0.5 0.5 {}
T {enable level shifter} 200 -40 0 0 0.3 0.3 {}
T {beta multiplier} 2000 -40 0 0 0.3 0.3 {}
T {start-up} 2760 -40 0 0 0.3 0.3 {}
T {current outputs} 3300 -40 0 0 0.3 0.3 {}
T {0.5 um long for low leakage
at fast_hot} 255 205 0 0 0.2 0.2 {}
T {0.5 um long for low leakage
at fast_hot} 255 485 0 0 0.2 0.2 {}
T {drives en33b into
every block} 515 205 0 0 0.2 0.2 {}
T {half of ML9, balances
the weaker PMOS} 490 485 0 0 0.2 0.2 {}
T {matches ML5} 790 205 0 0 0.2 0.2 {}
T {matches ML3} 875 485 0 0 0.2 0.2 {}
T {weak so ML3 and ML4 win
at 1.08 V gate} 1175 205 0 0 0.2 0.2 {}
T {12x the latch PMOS
at split_cold} 1175 485 0 0 0.2 0.2 {}
T {drives en33 into
every block} 1455 205 0 0 0.2 0.2 {}
T {half of ML7, balances
the weaker PMOS} 1455 485 0 0 0.2 0.2 {}
T {minimum, holds nb and
both outputs off} 1735 485 0 0 0.2 0.2 {}
T {1:1 with MP1} 1925 205 0 0 0.2 0.2 {}
T {long L against
vdd33 modulation} 2315 205 0 0 0.2 0.2 {}
T {W/L 4 keeps RB near
11 kOhm} 1885 485 0 0 0.2 0.2 {}
T {K = 4 against MN1} 2325 485 0 0 0.2 0.2 {}
T {11 kOhm, 10 uA
at typical} 2055 590 0 0 0.2 0.2 {}
T {minimum, holds pb at
vdd33 in power-down} 2635 205 0 0 0.2 0.2 {}
T {pulls pb low only
from the zero state} 2505 485 0 0 0.2 0.2 {}
T {40 um long, 0.75 uA
static once started} 2915 205 0 0 0.2 0.2 {}
T {overpowers MS1 once nb
is up at every corner} 2915 485 0 0 0.2 0.2 {}
T {holds su low in
power-down} 3115 485 0 0 0.2 0.2 {}
T {copy of MN1,
10 uA sink} 3355 485 0 0 0.2 0.2 {}
T {copy of MN1,
10 uA sink} 3595 485 0 0 0.2 0.2 {}
T {narrow and long, holds latch_a
low with vdd12 off, 6 uA awake} 1015 565 0 0 0.2 0.2 {}
N 240 160 250 160 {lab=vdd12}
N 250 160 250 130 {lab=vdd12}
N 250 130 240 130 {lab=vdd12}
N 240 130 240 60 {lab=vdd12}
N 240 440 250 440 {lab=vss}
N 250 440 250 470 {lab=vss}
N 250 470 240 470 {lab=vss}
N 240 470 240 640 {lab=vss}
N 200 160 160 160 {lab=aen}
N 160 160 160 300 {lab=aen}
N 160 300 160 440 {lab=aen}
N 160 440 200 440 {lab=aen}
N 240 190 240 300 {lab=aenb}
N 240 300 240 410 {lab=aenb}
N 80 300 160 300 {lab=aen}
N 620 160 610 160 {lab=vdd33}
N 610 160 610 130 {lab=vdd33}
N 610 130 620 130 {lab=vdd33}
N 620 130 620 0 {lab=vdd33}
N 620 440 610 440 {lab=vss}
N 610 440 610 470 {lab=vss}
N 610 470 620 470 {lab=vss}
N 620 470 620 640 {lab=vss}
N 660 160 700 160 {lab=latch_a}
N 700 160 700 300 {lab=latch_a}
N 700 300 700 440 {lab=latch_a}
N 700 440 660 440 {lab=latch_a}
N 620 190 620 300 {lab=en33b}
N 620 300 620 410 {lab=en33b}
N 620 330 540 330 {lab=en33b}
N 860 160 850 160 {lab=vdd33}
N 850 160 850 130 {lab=vdd33}
N 850 130 860 130 {lab=vdd33}
N 860 130 860 0 {lab=vdd33}
N 1160 160 1170 160 {lab=vdd33}
N 1170 160 1170 130 {lab=vdd33}
N 1170 130 1160 130 {lab=vdd33}
N 1160 130 1160 0 {lab=vdd33}
N 860 440 870 440 {lab=vss}
N 870 440 870 470 {lab=vss}
N 870 470 860 470 {lab=vss}
N 860 470 860 640 {lab=vss}
N 1160 440 1170 440 {lab=vss}
N 1170 440 1170 470 {lab=vss}
N 1170 470 1160 470 {lab=vss}
N 1160 470 1160 640 {lab=vss}
N 860 190 860 250 {lab=latch_a}
N 860 250 860 300 {lab=latch_a}
N 860 300 860 410 {lab=latch_a}
N 1160 190 1160 230 {lab=latch_b}
N 1160 230 1160 300 {lab=latch_b}
N 1160 300 1160 410 {lab=latch_b}
N 900 160 940 160 {lab=latch_b}
N 940 160 940 230 {lab=latch_b}
N 940 230 1160 230 {lab=latch_b}
N 1120 160 1080 160 {lab=latch_a}
N 1080 160 1080 250 {lab=latch_a}
N 1080 250 1000 250 {lab=latch_a}
N 1000 250 860 250 {lab=latch_a}
N 1000 250 1000 490 {lab=latch_a}
N 1000 520 1010 520 {lab=vss}
N 1010 520 1010 550 {lab=vss}
N 1010 550 1000 550 {lab=vss}
N 1000 550 1000 640 {lab=vss}
N 860 300 700 300 {lab=latch_a}
N 240 260 440 260 {lab=aenb}
N 440 260 440 560 {lab=aenb}
N 440 560 780 560 {lab=aenb}
N 780 560 780 440 {lab=aenb}
N 780 440 820 440 {lab=aenb}
N 1440 160 1450 160 {lab=vdd33}
N 1450 160 1450 130 {lab=vdd33}
N 1450 130 1440 130 {lab=vdd33}
N 1440 130 1440 0 {lab=vdd33}
N 1440 440 1450 440 {lab=vss}
N 1450 440 1450 470 {lab=vss}
N 1450 470 1440 470 {lab=vss}
N 1440 470 1440 640 {lab=vss}
N 1400 160 1360 160 {lab=latch_b}
N 1360 160 1360 300 {lab=latch_b}
N 1360 300 1360 440 {lab=latch_b}
N 1360 440 1400 440 {lab=latch_b}
N 1440 190 1440 300 {lab=en33}
N 1440 300 1440 410 {lab=en33}
N 1160 300 1360 300 {lab=latch_b}
N 1440 300 1560 300 {lab=en33}
N 2000 160 1990 160 {lab=vdd33}
N 1990 160 1990 130 {lab=vdd33}
N 1990 130 2000 130 {lab=vdd33}
N 2000 130 2000 0 {lab=vdd33}
N 2300 160 2310 160 {lab=vdd33}
N 2310 160 2310 130 {lab=vdd33}
N 2310 130 2300 130 {lab=vdd33}
N 2300 130 2300 0 {lab=vdd33}
N 2000 440 1990 440 {lab=vss}
N 1990 440 1990 470 {lab=vss}
N 1990 470 2000 470 {lab=vss}
N 2000 470 2000 640 {lab=vss}
N 2300 440 2310 440 {lab=vss}
N 2310 440 2310 640 {lab=vss}
N 2040 160 2220 160 {lab=pb}
N 2220 160 2260 160 {lab=pb}
N 2220 160 2220 260 {lab=pb}
N 2220 260 2300 260 {lab=pb}
N 2040 440 2080 440 {lab=nb}
N 2080 440 2260 440 {lab=nb}
N 2080 440 2080 290 {lab=nb}
N 2080 290 2000 290 {lab=nb}
N 2000 190 2000 290 {lab=nb}
N 2000 290 2000 320 {lab=nb}
N 2000 320 2000 410 {lab=nb}
N 2300 190 2300 260 {lab=pb}
N 2300 260 2300 300 {lab=pb}
N 2300 300 2300 410 {lab=pb}
N 2300 470 2300 520 {lab=ns}
N 2300 520 2240 520 {lab=ns}
N 2240 520 2240 580 {lab=ns}
N 1720 440 1730 440 {lab=vss}
N 1730 440 1730 470 {lab=vss}
N 1730 470 1720 470 {lab=vss}
N 1720 470 1720 640 {lab=vss}
N 2000 320 1720 320 {lab=nb}
N 1720 320 1720 410 {lab=nb}
N 2620 160 2630 160 {lab=vdd33}
N 2630 160 2630 130 {lab=vdd33}
N 2630 130 2620 130 {lab=vdd33}
N 2620 130 2620 0 {lab=vdd33}
N 2620 440 2610 440 {lab=vss}
N 2610 440 2610 470 {lab=vss}
N 2610 470 2620 470 {lab=vss}
N 2620 470 2620 640 {lab=vss}
N 2300 300 2620 300 {lab=pb}
N 2620 190 2620 300 {lab=pb}
N 2620 300 2620 410 {lab=pb}
N 2900 160 2910 160 {lab=vdd33}
N 2910 160 2910 130 {lab=vdd33}
N 2910 130 2900 130 {lab=vdd33}
N 2900 130 2900 0 {lab=vdd33}
N 2900 440 2910 440 {lab=vss}
N 2910 440 2910 470 {lab=vss}
N 2910 470 2900 470 {lab=vss}
N 2900 470 2900 640 {lab=vss}
N 3100 440 3110 440 {lab=vss}
N 3110 440 3110 470 {lab=vss}
N 3110 470 3100 470 {lab=vss}
N 3100 470 3100 640 {lab=vss}
N 2900 190 2900 340 {lab=su}
N 2900 340 2900 370 {lab=su}
N 2900 370 2900 410 {lab=su}
N 3100 410 3100 370 {lab=su}
N 3100 370 2900 370 {lab=su}
N 2660 440 2700 440 {lab=su}
N 2700 440 2700 340 {lab=su}
N 2700 340 2900 340 {lab=su}
N 3340 440 3350 440 {lab=vss}
N 3350 440 3350 470 {lab=vss}
N 3350 470 3340 470 {lab=vss}
N 3340 470 3340 640 {lab=vss}
N 3340 410 3340 300 {lab=ibref}
N 3340 300 3400 300 {lab=ibref}
N 3580 440 3590 440 {lab=vss}
N 3590 440 3590 470 {lab=vss}
N 3590 470 3580 470 {lab=vss}
N 3580 470 3580 640 {lab=vss}
N 3580 410 3580 300 {lab=ibout}
N 3580 300 3640 300 {lab=ibout}
N 40 60 240 60 {lab=vdd12}
N 40 0 2900 0 {lab=vdd33}
N 40 640 2240 640 {lab=vss}
N 2240 640 3580 640 {lab=vss}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd33}
C {iopin.sym} 40 60 0 1 {name=p2 lab=vdd12}
C {iopin.sym} 40 640 0 1 {name=p3 lab=vss}
C {ipin.sym} 80 300 0 0 {name=p4 lab=aen}
C {opin.sym} 1560 300 0 0 {name=p5 lab=en33}
C {opin.sym} 540 330 0 1 {name=p6 lab=en33b}
C {opin.sym} 3400 300 0 0 {name=p7 lab=ibref}
C {opin.sym} 3640 300 0 0 {name=p8 lab=ibout}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 160 0 0 {name=ML1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 440 0 0 {name=ML2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 160 0 1 {name=ML9 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 440 0 1 {name=ML10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 160 0 1 {name=ML6 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 440 0 0 {name=ML4 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 160 0 0 {name=ML5 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 440 0 0 {name=ML3 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 440 0 0 {name=l1 sig_type=std_logic lab=aen}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 160 0 0 {name=ML7 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 440 0 0 {name=ML8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 160 0 1 {name=MP2 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 160 0 0 {name=MP1 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 440 0 1 {name=MN1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 440 0 0 {name=MN2 l=2u w=8u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2240 610 0 1 {name=RB w=1u l=43u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 440 0 0 {name=MD2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 440 0 0 {name=l2 sig_type=std_logic lab=en33b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 160 0 0 {name=MD1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 160 0 0 {name=l3 sig_type=std_logic lab=en33}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 440 0 1 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 160 0 0 {name=MS1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 440 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 440 0 0 {name=MS4 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 160 0 0 {name=l4 sig_type=std_logic lab=en33b}
C {lab_pin.sym} 2860 440 0 0 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3060 440 0 0 {name=l6 sig_type=std_logic lab=en33b}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 440 0 0 {name=MN3 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3560 440 0 0 {name=MN4 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 440 0 0 {name=l7 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3540 440 0 0 {name=l8 sig_type=std_logic lab=nb}
C {lab_wire.sym} 340 260 0 0 {name=l9 sig_type=std_logic lab=aenb}
C {lab_wire.sym} 760 300 0 0 {name=l10 sig_type=std_logic lab=latch_a}
C {lab_wire.sym} 1240 300 0 0 {name=l11 sig_type=std_logic lab=latch_b}
C {lab_wire.sym} 2220 210 1 1 {name=l12 sig_type=std_logic lab=pb}
C {lab_wire.sym} 2080 380 1 1 {name=l13 sig_type=std_logic lab=nb}
C {lab_wire.sym} 2270 520 0 0 {name=l14 sig_type=std_logic lab=ns}
C {lab_wire.sym} 2800 340 0 0 {name=l15 sig_type=std_logic lab=su}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 520 0 0 {name=ML11 l=14u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 960 520 0 0 {name=l16 sig_type=std_logic lab=vdd33}

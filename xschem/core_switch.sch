v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {SULCA break-before-make pre-driver and bottom-plate switch} 40 -180 0 0 0.5 0.5 {}
T {minimum W, L 0.18 um cuts
the off leakage 3x} 250 145 0 0 0.2 0.2 {}
T {minimum W, L 0.18 um cuts
the off leakage 3x} 525 80 0 0 0.2 0.2 {}
T {stacked pair, 1.5x the
single NMOS width} 525 265 0 0 0.2 0.2 {}
T {stacked pair, 1.5x the
single NMOS width} 525 365 0 0 0.2 0.2 {}
T {2x NMOS, L 0.18 um
for leakage} 865 85 0 0 0.2 0.2 {}
T {minimum, NMOS leaks
least at L 0.13 um} 865 345 0 0 0.2 0.2 {}
T {drives the 3u switch PMOS
gate, L 0.18 um for leakage} 1205 85 0 0 0.2 0.2 {}
T {minimum, gp falls after
gn by two stages} 1205 345 0 0 0.2 0.2 {}
T {stacked pair, L 0.18 um
for leakage} 525 685 0 0 0.2 0.2 {}
T {stacked pair, L 0.18 um
for leakage} 525 785 0 0 0.2 0.2 {}
T {0.3 um, low off leakage,
enough for one gate} 255 1025 0 0 0.2 0.2 {}
T {0.3 um, low off leakage,
enough for one gate} 525 965 0 0 0.2 0.2 {}
T {2x NMOS, L 0.18 um
for leakage} 865 685 0 0 0.2 0.2 {}
T {0.3 um, low off leakage,
enough for one gate} 865 945 0 0 0.2 0.2 {}
T {drives the 0.5u switch NMOS
gate, L 0.18 um for leakage} 1205 685 0 0 0.2 0.2 {}
T {0.3 um, low off leakage,
enough for one gate} 1205 945 0 0 0.2 0.2 {}
T {18 kOhm um at ss -40 C
passing 0.63 V: 6 kOhm,
tau 0.6 ns on one unit} 1610 85 0 0 0.2 0.2 {}
T {0.9 kOhm um at ss -40 C:
1.8 kOhm, tau 0.2 ns
on one unit} 1610 945 0 0 0.2 0.2 {}
N 40 0 1140 0 {lab=vddf}
N 300 480 1140 480 {lab=vss}
N 300 600 1140 600 {lab=vddf}
N 40 1100 1540 1100 {lab=vss}
N 1380 -40 1520 -40 {lab=vref}
N 240 100 250 100 {lab=vddf}
N 250 100 250 70 {lab=vddf}
N 250 70 240 70 {lab=vddf}
N 240 70 240 0 {lab=vddf}
N 440 100 450 100 {lab=vddf}
N 450 100 450 70 {lab=vddf}
N 450 70 440 70 {lab=vddf}
N 440 70 440 0 {lab=vddf}
N 440 280 450 280 {lab=vss}
N 450 280 450 380 {lab=vss}
N 450 380 450 410 {lab=vss}
N 450 410 440 410 {lab=vss}
N 440 380 450 380 {lab=vss}
N 440 410 440 480 {lab=vss}
N 440 310 440 350 {lab=na}
N 240 130 240 210 {lab=x}
N 240 210 440 210 {lab=x}
N 440 130 440 210 {lab=x}
N 440 210 440 230 {lab=x}
N 440 230 440 250 {lab=x}
N 440 230 700 230 {lab=x}
N 200 100 160 100 {lab=d}
N 160 100 160 280 {lab=d}
N 160 280 160 550 {lab=d}
N 160 550 160 700 {lab=d}
N 160 700 160 980 {lab=d}
N 160 280 400 280 {lab=d}
N 100 550 160 550 {lab=d}
N 780 100 790 100 {lab=vddf}
N 790 100 790 70 {lab=vddf}
N 790 70 780 70 {lab=vddf}
N 780 70 780 0 {lab=vddf}
N 780 360 790 360 {lab=vss}
N 790 360 790 390 {lab=vss}
N 790 390 780 390 {lab=vss}
N 780 390 780 480 {lab=vss}
N 740 100 700 100 {lab=x}
N 700 100 700 230 {lab=x}
N 700 230 700 360 {lab=x}
N 700 360 740 360 {lab=x}
N 780 130 780 230 {lab=xi}
N 780 230 780 330 {lab=xi}
N 780 230 1040 230 {lab=xi}
N 1120 100 1130 100 {lab=vddf}
N 1130 100 1130 70 {lab=vddf}
N 1130 70 1120 70 {lab=vddf}
N 1120 70 1120 0 {lab=vddf}
N 1120 360 1130 360 {lab=vss}
N 1130 360 1130 390 {lab=vss}
N 1130 390 1120 390 {lab=vss}
N 1120 390 1120 480 {lab=vss}
N 1080 100 1040 100 {lab=xi}
N 1040 100 1040 230 {lab=xi}
N 1040 230 1040 360 {lab=xi}
N 1040 360 1080 360 {lab=xi}
N 1120 130 1120 230 {lab=gp}
N 1120 230 1120 330 {lab=gp}
N 440 800 450 800 {lab=vddf}
N 450 800 450 700 {lab=vddf}
N 450 700 450 670 {lab=vddf}
N 450 670 440 670 {lab=vddf}
N 440 700 450 700 {lab=vddf}
N 440 670 440 600 {lab=vddf}
N 440 730 440 770 {lab=no}
N 240 980 250 980 {lab=vss}
N 250 980 250 1010 {lab=vss}
N 250 1010 240 1010 {lab=vss}
N 240 1010 240 1100 {lab=vss}
N 440 980 450 980 {lab=vss}
N 450 980 450 1010 {lab=vss}
N 450 1010 440 1010 {lab=vss}
N 440 1010 440 1100 {lab=vss}
N 440 830 440 870 {lab=y}
N 440 870 440 900 {lab=y}
N 440 900 440 950 {lab=y}
N 240 950 240 900 {lab=y}
N 240 900 440 900 {lab=y}
N 440 870 700 870 {lab=y}
N 160 700 400 700 {lab=d}
N 160 980 200 980 {lab=d}
N 780 700 790 700 {lab=vddf}
N 790 700 790 670 {lab=vddf}
N 790 670 780 670 {lab=vddf}
N 780 670 780 600 {lab=vddf}
N 780 960 790 960 {lab=vss}
N 790 960 790 990 {lab=vss}
N 790 990 780 990 {lab=vss}
N 780 990 780 1100 {lab=vss}
N 740 700 700 700 {lab=y}
N 700 700 700 870 {lab=y}
N 700 870 700 960 {lab=y}
N 700 960 740 960 {lab=y}
N 780 730 780 870 {lab=yi}
N 780 870 780 930 {lab=yi}
N 780 870 1040 870 {lab=yi}
N 1120 700 1130 700 {lab=vddf}
N 1130 700 1130 670 {lab=vddf}
N 1130 670 1120 670 {lab=vddf}
N 1120 670 1120 600 {lab=vddf}
N 1120 960 1130 960 {lab=vss}
N 1130 960 1130 990 {lab=vss}
N 1130 990 1120 990 {lab=vss}
N 1120 990 1120 1100 {lab=vss}
N 1080 700 1040 700 {lab=yi}
N 1040 700 1040 870 {lab=yi}
N 1040 870 1040 960 {lab=yi}
N 1040 960 1080 960 {lab=yi}
N 1120 730 1120 870 {lab=gn}
N 1120 870 1120 930 {lab=gn}
N 1520 100 1530 100 {lab=vref}
N 1530 100 1530 70 {lab=vref}
N 1530 70 1520 70 {lab=vref}
N 1520 70 1520 -40 {lab=vref}
N 1520 960 1530 960 {lab=vss}
N 1530 960 1530 990 {lab=vss}
N 1530 990 1520 990 {lab=vss}
N 1520 990 1520 1100 {lab=vss}
N 1120 230 1440 230 {lab=gp}
N 1440 230 1440 100 {lab=gp}
N 1440 100 1480 100 {lab=gp}
N 1120 870 1440 870 {lab=gn}
N 1440 870 1440 960 {lab=gn}
N 1440 960 1480 960 {lab=gn}
N 1520 130 1520 530 {lab=bp}
N 1520 530 1520 930 {lab=bp}
N 1520 530 1680 530 {lab=bp}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vddf}
C {iopin.sym} 1380 -40 0 1 {name=p2 lab=vref}
C {iopin.sym} 40 1100 0 1 {name=p3 lab=vss}
C {ipin.sym} 100 550 0 0 {name=p4 lab=d}
C {opin.sym} 1680 530 0 0 {name=p5 lab=bp}
C {lab_pin.sym} 300 480 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 600 0 0 {name=l2 sig_type=std_logic lab=vddf}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 100 0 0 {name=MPA1 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 100 0 0 {name=MPA2 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 280 0 0 {name=MNA1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 380 0 0 {name=MNA2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 100 0 0 {name=l3 sig_type=std_logic lab=yi}
C {lab_pin.sym} 400 380 0 0 {name=l4 sig_type=std_logic lab=yi}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 100 0 0 {name=MPI1 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 360 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 0 {name=MPG l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 360 0 0 {name=MNG l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 700 0 0 {name=MPO1 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=MPO2 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 980 0 0 {name=MNO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 980 0 0 {name=MNO2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 800 0 0 {name=l5 sig_type=std_logic lab=xi}
C {lab_pin.sym} 400 980 0 0 {name=l6 sig_type=std_logic lab=xi}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 700 0 0 {name=MPI2 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 960 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=MPH l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 960 0 0 {name=MNH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MPS l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 960 0 0 {name=MNS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 600 230 0 0 {name=l7 sig_type=std_logic lab=x}
C {lab_wire.sym} 440 332 0 0 {name=l8 sig_type=std_logic lab=na}
C {lab_wire.sym} 960 230 0 0 {name=l9 sig_type=std_logic lab=xi}
C {lab_wire.sym} 1300 230 0 0 {name=l10 sig_type=std_logic lab=gp}
C {lab_wire.sym} 440 752 0 0 {name=l11 sig_type=std_logic lab=no}
C {lab_wire.sym} 600 870 0 0 {name=l12 sig_type=std_logic lab=y}
C {lab_wire.sym} 960 870 0 0 {name=l13 sig_type=std_logic lab=yi}
C {lab_wire.sym} 1300 870 0 0 {name=l14 sig_type=std_logic lab=gn}

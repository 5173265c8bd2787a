v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {SULCA reset switches on vtop, va1 and va2 with level-shifted gate} 40 -140 0 0 0.5 0.5 {}
T {2x NMOS, L 0.18 um
for leakage} 330 165 0 0 0.2 0.2 {}
T {minimum} 330 405 0 0 0.2 0.2 {}
T {weak, long L so the 1.08 V
pull-down wins} 480 228 0 0 0.2 0.2 {}
T {weak, long L so the 1.08 V
pull-down wins} 955 225 0 0 0.2 0.2 {}
T {overpowers MP2 with
1.08 V gate, ss -40 C
against fast PMOS at 3.6 V} 655 465 0 0 0.2 0.2 {}
T {overpowers MP1 with
1.08 V gate, ss -40 C
against fast PMOS at 3.6 V} 955 465 0 0 0.2 0.2 {}
T {buffers the latch, gate load
of three switches about 3 fF} 1510 165 0 0 0.2 0.2 {}
T {half of MPO, a slow fall of rg
returns more charge to vbot} 1510 405 0 0 0.2 0.2 {}
T {thick oxide, 2.7 kOhm at ss -40 C,
off at Vgs=-0.2 V, minimum
junctions set explicitly} 1855 232 0 0 0.2 0.2 {}
T {same as MR0, its junction
counts in C(va1)} 2155 232 0 0 0.2 0.2 {}
T {same as MR0, its junction
counts in C(va2)} 2455 232 0 0 0.2 0.2 {}
T {narrow and long, holds lsa low
with vddf off, 6 uA while awake} 1195 465 0 0 0.2 0.2 {}
N 40 0 1420 0 {lab=vdd33}
N 40 80 240 80 {lab=vddf}
N 40 560 1420 560 {lab=vss}
N 240 180 250 180 {lab=vddf}
N 250 180 250 150 {lab=vddf}
N 250 150 240 150 {lab=vddf}
N 240 150 240 80 {lab=vddf}
N 240 420 250 420 {lab=vss}
N 250 420 250 450 {lab=vss}
N 250 450 240 450 {lab=vss}
N 240 450 240 560 {lab=vss}
N 80 300 160 300 {lab=arst}
N 200 180 160 180 {lab=arst}
N 160 180 160 300 {lab=arst}
N 160 300 160 420 {lab=arst}
N 160 420 200 420 {lab=arst}
N 240 210 240 300 {lab=arstb}
N 240 300 240 390 {lab=arstb}
N 640 180 630 180 {lab=vdd33}
N 630 180 630 150 {lab=vdd33}
N 630 150 640 150 {lab=vdd33}
N 640 150 640 0 {lab=vdd33}
N 940 180 950 180 {lab=vdd33}
N 950 180 950 150 {lab=vdd33}
N 950 150 940 150 {lab=vdd33}
N 940 150 940 0 {lab=vdd33}
N 640 420 650 420 {lab=vss}
N 650 420 650 450 {lab=vss}
N 650 450 640 450 {lab=vss}
N 640 450 640 560 {lab=vss}
N 940 420 950 420 {lab=vss}
N 950 420 950 450 {lab=vss}
N 950 450 940 450 {lab=vss}
N 940 450 940 560 {lab=vss}
N 640 210 640 260 {lab=lsb}
N 640 260 640 390 {lab=lsb}
N 940 210 940 240 {lab=lsa}
N 940 240 940 300 {lab=lsa}
N 940 300 940 390 {lab=lsa}
N 900 180 860 180 {lab=lsb}
N 860 180 860 260 {lab=lsb}
N 860 260 640 260 {lab=lsb}
N 680 180 720 180 {lab=lsa}
N 720 180 720 240 {lab=lsa}
N 720 240 940 240 {lab=lsa}
N 240 300 560 300 {lab=arstb}
N 560 300 560 420 {lab=arstb}
N 560 420 600 420 {lab=arstb}
N 1420 180 1430 180 {lab=vdd33}
N 1430 180 1430 150 {lab=vdd33}
N 1430 150 1420 150 {lab=vdd33}
N 1420 150 1420 0 {lab=vdd33}
N 1420 420 1430 420 {lab=vss}
N 1430 420 1430 450 {lab=vss}
N 1430 450 1420 450 {lab=vss}
N 1420 450 1420 560 {lab=vss}
N 940 300 1180 300 {lab=lsa}
N 1180 300 1320 300 {lab=lsa}
N 1380 180 1320 180 {lab=lsa}
N 1320 180 1320 300 {lab=lsa}
N 1320 300 1320 420 {lab=lsa}
N 1320 420 1380 420 {lab=lsa}
N 1420 210 1420 300 {lab=rg}
N 1420 300 1420 390 {lab=rg}
N 1420 300 1740 300 {lab=rg}
N 1740 120 1740 300 {lab=rg}
N 1740 300 1740 380 {lab=rg}
N 1740 380 1800 380 {lab=rg}
N 1840 350 1840 200 {lab=vtop}
N 1840 200 1880 200 {lab=vtop}
N 1840 410 1840 500 {lab=vbot}
N 1840 380 1850 380 {lab=vss}
N 1850 380 1850 440 {lab=vss}
N 2040 120 2040 380 {lab=rg}
N 2040 380 2100 380 {lab=rg}
N 2140 350 2140 200 {lab=va1}
N 2140 200 2180 200 {lab=va1}
N 2140 410 2140 500 {lab=vbot}
N 2140 380 2150 380 {lab=vss}
N 2150 380 2150 440 {lab=vss}
N 2340 120 2340 380 {lab=rg}
N 2340 380 2400 380 {lab=rg}
N 2440 350 2440 200 {lab=va2}
N 2440 200 2480 200 {lab=va2}
N 2440 410 2440 500 {lab=vbot}
N 2440 380 2450 380 {lab=vss}
N 2450 380 2450 440 {lab=vss}
N 1740 120 2340 120 {lab=rg}
N 1840 500 2540 500 {lab=vbot}
N 1180 390 1180 300 {lab=lsa}
N 1180 420 1190 420 {lab=vss}
N 1190 420 1190 450 {lab=vss}
N 1190 450 1180 450 {lab=vss}
N 1180 450 1180 560 {lab=vss}
C {iopin.sym} 40 80 0 1 {name=p1 lab=vddf}
C {iopin.sym} 40 0 0 1 {name=p2 lab=vdd33}
C {iopin.sym} 40 560 0 1 {name=p3 lab=vss}
C {ipin.sym} 80 300 0 0 {name=p4 lab=arst}
C {iopin.sym} 2540 500 0 0 {name=p5 lab=vbot}
C {iopin.sym} 1880 200 0 0 {name=p6 lab=vtop}
C {iopin.sym} 2180 200 0 0 {name=p7 lab=va1}
C {iopin.sym} 2480 200 0 0 {name=p8 lab=va2}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 180 0 0 {name=MPI l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 420 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 180 0 1 {name=MP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 180 0 0 {name=MP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 420 0 0 {name=MN2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 420 0 0 {name=MN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 420 0 0 {name=l1 sig_type=std_logic lab=arst}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 180 0 0 {name=MPO l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 420 0 0 {name=MNO l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 380 0 0 {name=MR0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1850 440 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 380 0 0 {name=MR1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2150 440 0 1 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 380 0 0 {name=MR2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2450 440 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_wire.sym} 400 300 0 0 {name=l5 sig_type=std_logic lab=arstb}
C {lab_wire.sym} 640 340 1 1 {name=l6 sig_type=std_logic lab=lsb}
C {lab_wire.sym} 1040 300 0 0 {name=l7 sig_type=std_logic lab=lsa}
C {lab_wire.sym} 1600 300 0 0 {name=l8 sig_type=std_logic lab=rg}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 420 0 0 {name=MN3 l=14u w=0.15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 420 0 0 {name=l9 sig_type=std_logic lab=vdd33}

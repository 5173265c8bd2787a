v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
T {SULCA reference buffer} 40 -120 0 0 0.5 0.5 {}
T {minimum, holds nbias
and MS off} 875 725 0 0 0.2 0.2 {}
T {minimum, pulls ibias
to vdd33} 195 205 0 0 0.2 0.2 {}
T {unit diode for the
10 uA from bias} 330 205 0 0 0.2 0.2 {}
T {26 kOhm with CF, 70 ns, filters
bias noise out of the mirrors} 215 350 0 0 0.2 0.2 {}
T {2.7 pF to vdd33 so the PMOS
mirrors keep their Vsg on
supply ripple} 660 320 0 0 0.2 0.2 {}
T {minimum, pulls pfilt
to vdd33} 835 205 0 0 0.2 0.2 {}
T {one unit (10 uA) into
the sink diode} 1035 205 0 0 0.2 0.2 {}
T {unit diode for the
10 uA sink reference} 1035 685 0 0 0.2 0.2 {}
T {8 pF, filters the
sink reference} 1035 720 0 0 0.2 0.2 {}
T {tail, four units (40 uA)
for the input gm} 1455 205 0 0 0.2 0.2 {}
T {large area against 1/f noise,
20 uA each for the loop gm} 1150 280 0 0 0.2 0.2 {}
T {matches M1} 1590 425 0 0 0.2 0.2 {}
T {long L keeps mirror noise
below the pair, 20 uA} 1190 685 0 0 0.2 0.2 {}
T {matches M3} 1555 685 0 0 0.2 0.2 {}
T {minimum, holds M5 off} 1775 685 0 0 0.2 0.2 {}
T {eight units (80 uA),
gate pole above 50 MHz} 2055 205 0 0 0.2 0.2 {}
T {weak inversion at 80 uA,
drives the follower gate} 2055 685 0 0 0.2 0.2 {}
T {3.1 kOhm, zero near the vref
pole, PM 68 deg or more} 1700 180 0 0 0.2 0.2 {}
T {1.45 pF, UGF 11 to 15 MHz
settles the loop within
one 50 ns cycle} 1700 420 0 0 0.2 0.2 {}
T {minimum, holds the
follower off} 2275 685 0 0 0.2 0.2 {}
T {weak inversion at 360 uA,
1/gm 90 Ohm with CL} 2570 430 0 0 0.2 0.2 {}
T {36 units (360 uA), sink for
charge pushed back into vref} 2495 685 0 0 0.2 0.2 {}
T {40.5 pF, 7 mV dip
for 0.33 pC} 2720 690 0 0 0.2 0.2 {}
T {empties CL when
asleep, 1 mV
in 0.11 us} 2845 700 0 0 0.2 0.2 {}
T {5.4 pF, holds vbot during
the array reset} 2980 700 0 0 0.2 0.2 {}
T {string unit, 0.38 kOhm,
41 uA in 40 units} 3140 270 0 0 0.2 0.2 {}
T {13 of 40 units give
vbot/vref = 0.325} 3140 530 0 0 0.2 0.2 {}
T {The follower source is vref itself, so the array charge is returned
by its 1/gm in 3 ns and the loop only trims the remainder within the cycle.} 2520 60 0 0 0.2 0.2 {}
T {Tap at 13 of 40 units. With the extracted g = 0.9688 the tap sits 1.3 mV above (g/3) VREF,
which cancels the 1 mV that the reset switches inject into vtop. Wide units keep the tap
near 3.3 kOhm, so the charge that a line reset dumps on vbot settles in about 25 ns.} 2920 160 0 0 0.2 0.2 {}
T {bias mirrors and filter} 180 -40 0 0 0.3 0.3 {}
T {input stage} 1300 -40 0 0 0.3 0.3 {}
T {second stage} 1840 -40 0 0 0.3 0.3 {}
T {follower and sink} 2360 -40 0 0 0.3 0.3 {}
T {decoupling and tap string} 2920 -40 0 0 0.3 0.3 {}
N 180 160 190 160 {lab=vdd33}
N 190 160 190 130 {lab=vdd33}
N 190 130 180 130 {lab=vdd33}
N 180 130 180 0 {lab=vdd33}
N 440 160 430 160 {lab=vdd33}
N 430 160 430 130 {lab=vdd33}
N 430 130 440 130 {lab=vdd33}
N 440 130 440 0 {lab=vdd33}
N 820 160 830 160 {lab=vdd33}
N 830 160 830 130 {lab=vdd33}
N 830 130 820 130 {lab=vdd33}
N 820 130 820 0 {lab=vdd33}
N 1020 160 1030 160 {lab=vdd33}
N 1030 160 1030 130 {lab=vdd33}
N 1030 130 1020 130 {lab=vdd33}
N 1020 130 1020 0 {lab=vdd33}
N 1020 640 1030 640 {lab=vss}
N 1030 640 1030 670 {lab=vss}
N 1030 670 1020 670 {lab=vss}
N 1020 670 1020 800 {lab=vss}
N 40 300 180 300 {lab=ibias}
N 180 300 440 300 {lab=ibias}
N 180 190 180 300 {lab=ibias}
N 440 190 440 240 {lab=ibias}
N 440 240 440 300 {lab=ibias}
N 440 300 440 390 {lab=ibias}
N 480 160 520 160 {lab=ibias}
N 520 160 520 240 {lab=ibias}
N 520 240 440 240 {lab=ibias}
N 440 450 440 500 {lab=pfilt}
N 440 500 640 500 {lab=pfilt}
N 640 500 820 500 {lab=pfilt}
N 820 500 940 500 {lab=pfilt}
N 640 390 640 0 {lab=vdd33}
N 640 450 640 500 {lab=pfilt}
N 820 190 820 500 {lab=pfilt}
N 940 500 940 160 {lab=pfilt}
N 940 160 980 160 {lab=pfilt}
N 1020 190 1020 560 {lab=nbias}
N 1020 560 1020 610 {lab=nbias}
N 980 640 960 640 {lab=nbias}
N 960 640 960 560 {lab=nbias}
N 960 560 1020 560 {lab=nbias}
N 860 650 860 560 {lab=nbias}
N 860 560 960 560 {lab=nbias}
N 860 680 870 680 {lab=vss}
N 870 680 870 710 {lab=vss}
N 870 710 860 710 {lab=vss}
N 860 710 860 800 {lab=vss}
N 1020 560 1140 560 {lab=nbias}
N 1140 560 1140 740 {lab=nbias}
N 1440 160 1450 160 {lab=vdd33}
N 1450 160 1450 130 {lab=vdd33}
N 1450 130 1440 130 {lab=vdd33}
N 1440 130 1440 0 {lab=vdd33}
N 1340 640 1330 640 {lab=vss}
N 1330 640 1330 670 {lab=vss}
N 1330 670 1340 670 {lab=vss}
N 1340 670 1340 800 {lab=vss}
N 1540 640 1550 640 {lab=vss}
N 1550 640 1550 670 {lab=vss}
N 1550 670 1540 670 {lab=vss}
N 1540 670 1540 800 {lab=vss}
N 1760 640 1770 640 {lab=vss}
N 1770 640 1770 670 {lab=vss}
N 1770 670 1760 670 {lab=vss}
N 1760 670 1760 800 {lab=vss}
N 1340 400 1350 400 {lab=vdd33}
N 1350 400 1350 450 {lab=vdd33}
N 1540 400 1530 400 {lab=vdd33}
N 1530 400 1530 450 {lab=vdd33}
N 1440 190 1440 290 {lab=tail}
N 1340 370 1340 290 {lab=tail}
N 1340 290 1440 290 {lab=tail}
N 1440 290 1540 290 {lab=tail}
N 1540 290 1540 370 {lab=tail}
N 1240 400 1300 400 {lab=fb}
N 1580 400 1620 400 {lab=vrefin}
N 1340 430 1340 540 {lab=diode}
N 1340 540 1340 610 {lab=diode}
N 1380 640 1420 640 {lab=diode}
N 1420 640 1500 640 {lab=diode}
N 1420 640 1420 540 {lab=diode}
N 1420 540 1340 540 {lab=diode}
N 1540 430 1540 500 {lab=first}
N 1540 500 1540 610 {lab=first}
N 1540 500 1760 500 {lab=first}
N 1760 500 1880 500 {lab=first}
N 1880 500 1960 500 {lab=first}
N 1760 610 1760 500 {lab=first}
N 2040 160 2050 160 {lab=vdd33}
N 2050 160 2050 130 {lab=vdd33}
N 2050 130 2040 130 {lab=vdd33}
N 2040 130 2040 0 {lab=vdd33}
N 2040 640 2050 640 {lab=vss}
N 2050 640 2050 670 {lab=vss}
N 2050 670 2040 670 {lab=vss}
N 2040 670 2040 800 {lab=vss}
N 2260 640 2270 640 {lab=vss}
N 2270 640 2270 670 {lab=vss}
N 2270 670 2260 670 {lab=vss}
N 2260 670 2260 800 {lab=vss}
N 1960 500 1960 640 {lab=first}
N 1960 640 2000 640 {lab=first}
N 2040 190 2040 240 {lab=gate}
N 2040 240 2040 450 {lab=gate}
N 2040 450 2040 560 {lab=gate}
N 2040 560 2040 610 {lab=gate}
N 2040 240 1880 240 {lab=gate}
N 1880 240 1880 270 {lab=gate}
N 1880 330 1880 360 {lab=cz}
N 1880 420 1880 500 {lab=first}
N 2260 610 2260 560 {lab=gate}
N 2260 560 2040 560 {lab=gate}
N 2480 420 2480 0 {lab=vdd33}
N 2480 450 2490 450 {lab=vss}
N 2490 450 2490 500 {lab=vss}
N 2480 640 2490 640 {lab=vss}
N 2490 640 2490 670 {lab=vss}
N 2490 670 2480 670 {lab=vss}
N 2480 670 2480 800 {lab=vss}
N 2040 450 2440 450 {lab=gate}
N 2480 480 2480 540 {lab=vref}
N 2480 540 2480 610 {lab=vref}
N 2480 540 2700 540 {lab=vref}
N 2700 540 2820 540 {lab=vref}
N 2820 540 2840 540 {lab=vref}
N 2820 540 2820 610 {lab=vref}
N 2700 540 2700 740 {lab=vref}
N 2960 740 2960 680 {lab=vbot}
N 2960 680 3140 680 {lab=vbot}
N 40 0 180 0 {lab=vdd33}
N 180 0 440 0 {lab=vdd33}
N 440 0 640 0 {lab=vdd33}
N 640 0 820 0 {lab=vdd33}
N 820 0 1020 0 {lab=vdd33}
N 1020 0 1440 0 {lab=vdd33}
N 1440 0 2040 0 {lab=vdd33}
N 2040 0 2480 0 {lab=vdd33}
N 40 800 1020 800 {lab=vss}
N 1020 800 1140 800 {lab=vss}
N 1140 800 1340 800 {lab=vss}
N 1340 800 1540 800 {lab=vss}
N 1540 800 1760 800 {lab=vss}
N 1760 800 2040 800 {lab=vss}
N 2040 800 2260 800 {lab=vss}
N 2260 800 2480 800 {lab=vss}
N 2480 800 2700 800 {lab=vss}
N 2700 800 2820 800 {lab=vss}
N 2820 800 2960 800 {lab=vss}
N 2820 670 2820 800 {lab=vss}
N 2820 640 2830 640 {lab=vss}
N 2830 640 2830 670 {lab=vss}
N 2830 670 2820 670 {lab=vss}
C {iopin.sym} 40 0 0 1 {name=p1 lab=vdd33}
C {iopin.sym} 40 800 0 1 {name=p2 lab=vss}
C {ipin.sym} 100 560 0 0 {name=p3 lab=en33}
C {ipin.sym} 100 620 0 0 {name=p4 lab=en33b}
C {iopin.sym} 40 300 0 1 {name=p5 lab=ibias}
C {ipin.sym} 1620 400 0 1 {name=p6 lab=vrefin}
C {ipin.sym} 1240 400 0 0 {name=p7 lab=fb}
C {opin.sym} 2840 540 0 0 {name=p8 lab=vref}
C {opin.sym} 3140 680 0 0 {name=p9 lab=vbot}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 160 0 0 {name=MD1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 160 0 1 {name=MB l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 440 420 0 1 {name=RF w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 640 420 0 1 {name=CF model=cap_cmim w=30u l=30u m=2 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 160 0 0 {name=MD3 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 160 0 0 {name=MPN l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 640 0 0 {name=MN l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1140 770 0 0 {name=CN model=cap_cmim w=30u l=30u m=6 spiceprefix=X}
C {lab_pin.sym} 140 160 0 0 {name=l1 sig_type=std_logic lab=en33}
C {lab_pin.sym} 780 160 0 0 {name=l2 sig_type=std_logic lab=en33}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 160 0 0 {name=MT l=1u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 400 0 0 {name=M1 l=2u w=10u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 400 0 1 {name=M2 l=2u w=10u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 640 0 1 {name=M3 l=4u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 640 0 0 {name=M4 l=4u w=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 640 0 0 {name=MD2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1350 450 0 1 {name=l3 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1530 450 0 0 {name=l4 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1400 160 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1720 640 0 0 {name=l6 sig_type=std_logic lab=en33b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 160 0 0 {name=MPO l=1u w=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 640 0 0 {name=M5 l=0.45u w=10u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1880 300 0 0 {name=RZ w=1u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1880 390 0 1 {name=CC model=cap_cmim w=31u l=31u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 640 0 0 {name=MD4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 160 0 0 {name=l7 sig_type=std_logic lab=pfilt}
C {lab_pin.sym} 2220 640 0 0 {name=l8 sig_type=std_logic lab=en33b}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 450 0 0 {name=MF l=0.45u w=10u ng=1 m=144 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 640 0 0 {name=MS l=1u w=4u ng=1 m=36 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2490 500 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 640 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {sg13g2_pr/cap_cmim.sym} 2700 770 0 0 {name=CL model=cap_cmim w=30u l=30u m=30 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2960 770 0 1 {name=CB model=cap_cmim w=30u l=30u m=4 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3040 300 0 0 {name=RTOP[27..1] w=10u l=14.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3040 560 0 0 {name=RBOT[13..1] w=10u l=14.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3040 270 0 0 {name=l11 sig_type=std_logic lab=t[26..1],vref}
C {lab_pin.sym} 3040 330 0 0 {name=l12 sig_type=std_logic lab=vbot,t[26..1]}
C {lab_pin.sym} 3040 530 0 0 {name=l13 sig_type=std_logic lab=b[12..1],vbot}
C {lab_pin.sym} 3040 590 0 0 {name=l14 sig_type=std_logic lab=vss,b[12..1]}
C {lab_wire.sym} 740 500 0 0 {name=l15 sig_type=std_logic lab=pfilt}
C {lab_wire.sym} 1080 560 0 0 {name=l16 sig_type=std_logic lab=nbias}
C {lab_wire.sym} 1390 290 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_wire.sym} 1380 540 0 0 {name=l18 sig_type=std_logic lab=diode}
C {lab_wire.sym} 1640 500 0 0 {name=l19 sig_type=std_logic lab=first}
C {lab_wire.sym} 1960 240 0 0 {name=l20 sig_type=std_logic lab=gate}
C {lab_wire.sym} 1880 345 0 0 {name=l21 sig_type=std_logic lab=cz}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 680 0 0 {name=MD5 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 680 0 0 {name=l40 sig_type=std_logic lab=en33b}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 640 0 0 {name=MD6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 640 0 0 {name=l41 sig_type=std_logic lab=en33b}

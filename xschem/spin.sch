v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spin: switch matrix and 200 uA plate source} -200 -980 0 0 0.6 0.6 {}
T {plate source} -200 -880 0 0 0.4 0.4 {}
T {switch matrix, one column a plate contact} 1000 -880 0 0 0.4 0.4 {}
C {iopin.sym} -200 -800 0 1 {name=p1 lab=vdda}
C {iopin.sym} -200 600 0 1 {name=p2 lab=vss}
C {iopin.sym} -200 -380 0 1 {name=p3 lab=ib}
C {iopin.sym} 1000 260 0 1 {name=p4 lab=plate_a}
C {iopin.sym} 1500 260 0 1 {name=p5 lab=plate_b}
C {iopin.sym} 2000 260 0 1 {name=p6 lab=plate_c}
C {iopin.sym} 2500 260 0 1 {name=p7 lab=plate_d}
C {iopin.sym} 3300 -80 0 0 {name=p8 lab=inp}
C {iopin.sym} 3300 200 0 0 {name=p9 lab=inn}
C {ipin.sym} -200 -200 0 0 {name=p10 lab=b1}
C {ipin.sym} -200 -160 0 0 {name=p11 lab=b2}
C {ipin.sym} -200 -120 0 0 {name=p12 lab=b3}
C {ipin.sym} -200 -80 0 0 {name=p13 lab=b4}
C {ipin.sym} -200 -40 0 0 {name=p14 lab=r1}
C {ipin.sym} -200 0 0 0 {name=p15 lab=r2}
C {ipin.sym} -200 40 0 0 {name=p16 lab=r3}
C {ipin.sym} -200 80 0 0 {name=p17 lab=r4}
N -200 -800 3300 -800 {lab=vdda}
N -200 600 3300 600 {lab=vss}

N 200 -800 200 -730 {lab=vdda}
N 200 -700 200 -730 {lab=vdda}
N 560 -800 560 -730 {lab=vdda}
N 560 -700 560 -730 {lab=vdda}
N 240 -700 520 -700 {lab=nb}
N 200 -670 200 -630 {lab=xr}
N 200 -570 200 -490 {lab=nb}
N 200 -530 360 -530 {lab=nb}
N 360 -530 360 -700 {lab=nb}
N 200 -430 200 -380 {lab=ib}
N -200 -380 200 -380 {lab=ib}
N 160 -600 120 -600 {lab=ib}
N 120 -600 120 -380 {lab=ib}
N 560 -670 560 -630 {lab=xo}
N 520 -600 480 -600 {lab=ib}
N 560 -570 560 -480 {lab=src}
N 560 -480 2600 -480 {lab=src}
N 820 -480 820 -330 {lab=src}
N 820 -270 820 600 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -700 0 1 {name=MPR l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA reference, L = 2u
for matching and ro} 250 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -600 0 0 {name=MPRC l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 200 -600 280 -600 {lab=vdda}
C {lab_pin.sym} 280 -600 0 1 {name=l1 sig_type=std_logic lab=vdda}
T {reference cascode, same
density as the output} 100 -650 0 1 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 200 -460 0 0 {name=RB w=1u l=29u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {40 kOhm, 0.4 V drop holds
MPR 0.41 V deep at
ss_hot 3.0 V} 100 -510 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -700 0 0 {name=MPO l=2u w=160u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
T {20 fingers of MPR for 200 uA} 640 -740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -600 0 0 {name=MPOC l=1u w=160u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
N 560 -600 640 -600 {lab=vdda}
C {lab_pin.sym} 640 -600 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 -600 0 0 {name=l3 sig_type=std_logic lab=ib}
T {20 fingers of MPRC,
32 MOhm out at ss_hot} 720 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 820 -300 0 0 {name=CWS model=cparasitic C=40f spiceprefix=X}
T {source bus to
eight switches} 840 -260 0 0 0.25 0.25 {}
C {lab_wire.sym} 460 -700 0 0 {name=l4 sig_type=std_logic lab=nb}
C {lab_wire.sym} 200 -650 0 0 {name=l5 sig_type=std_logic lab=xr}
C {lab_wire.sym} 560 -650 0 0 {name=l6 sig_type=std_logic lab=xo}
C {lab_wire.sym} 700 -480 0 0 {name=l7 sig_type=std_logic lab=src}

N 1100 -480 1100 -410 {lab=src}
N 1060 -380 1040 -380 {lab=b1}
N 1100 -350 1100 370 {lab=plate_a}
N 1100 -220 1240 -220 {lab=plate_a}
N 1240 -220 1240 -190 {lab=plate_a}
N 1240 -130 1240 -80 {lab=inp}
N 1200 -160 1180 -160 {lab=r3}
N 1100 40 1240 40 {lab=plate_a}
N 1240 40 1240 90 {lab=plate_a}
N 1240 150 1240 200 {lab=inn}
N 1200 120 1180 120 {lab=r4}
N 1060 400 1040 400 {lab=b2}
N 1100 400 1100 430 {lab=vss}
N 1100 430 1100 600 {lab=vss}
N 1100 300 1240 300 {lab=plate_a}
N 1240 300 1240 370 {lab=plate_a}
N 1240 430 1240 600 {lab=vss}
N 1100 260 1000 260 {lab=plate_a}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -380 0 0 {name=MB1A l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -380 0 0 {name=l8 sig_type=std_logic lab=b1}
N 1100 -380 1180 -380 {lab=vss}
C {lab_pin.sym} 1180 -380 0 1 {name=l9 sig_type=std_logic lab=vss}
T {P1 source to A, in series
with the source so R is free} 1240 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 -160 0 0 {name=MR3A l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -160 0 0 {name=l10 sig_type=std_logic lab=r3}
N 1240 -160 1320 -160 {lab=vss}
C {lab_pin.sym} 1320 -160 0 1 {name=l11 sig_type=std_logic lab=vss}
T {P3 A to inp} 1380 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 120 0 0 {name=MR4A l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 120 0 0 {name=l12 sig_type=std_logic lab=r4}
N 1240 120 1320 120 {lab=vss}
C {lab_pin.sym} 1320 120 0 1 {name=l13 sig_type=std_logic lab=vss}
T {P4 A to inn} 1380 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 400 0 0 {name=MB2A l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 400 0 0 {name=l14 sig_type=std_logic lab=b2}
T {P2 A to vss} 1120 470 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1240 400 0 0 {name=CWA model=cparasitic C=20f spiceprefix=X}
T {contact bus} 1260 450 0 0 0.25 0.25 {}

N 1600 -480 1600 -410 {lab=src}
N 1560 -380 1540 -380 {lab=b3}
N 1600 -350 1600 370 {lab=plate_b}
N 1600 -220 1740 -220 {lab=plate_b}
N 1740 -220 1740 -190 {lab=plate_b}
N 1740 -130 1740 -80 {lab=inp}
N 1700 -160 1680 -160 {lab=r1}
N 1600 40 1740 40 {lab=plate_b}
N 1740 40 1740 90 {lab=plate_b}
N 1740 150 1740 200 {lab=inn}
N 1700 120 1680 120 {lab=r2}
N 1560 400 1540 400 {lab=b4}
N 1600 400 1600 430 {lab=vss}
N 1600 430 1600 600 {lab=vss}
N 1600 300 1740 300 {lab=plate_b}
N 1740 300 1740 370 {lab=plate_b}
N 1740 430 1740 600 {lab=vss}
N 1600 260 1500 260 {lab=plate_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 -380 0 0 {name=MB3B l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -380 0 0 {name=l15 sig_type=std_logic lab=b3}
N 1600 -380 1680 -380 {lab=vss}
C {lab_pin.sym} 1680 -380 0 1 {name=l16 sig_type=std_logic lab=vss}
T {P3 source to B} 1740 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 -160 0 0 {name=MR1B l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -160 0 0 {name=l17 sig_type=std_logic lab=r1}
N 1740 -160 1820 -160 {lab=vss}
C {lab_pin.sym} 1820 -160 0 1 {name=l18 sig_type=std_logic lab=vss}
T {P1 B to inp, 158 Ohm
at ss, 125 C, 3.0 V
(200 allowed)} 1880 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 120 0 0 {name=MR2B l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 120 0 0 {name=l19 sig_type=std_logic lab=r2}
N 1740 120 1820 120 {lab=vss}
C {lab_pin.sym} 1820 120 0 1 {name=l20 sig_type=std_logic lab=vss}
T {P2 B to inn} 1880 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 400 0 0 {name=MB4B l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 400 0 0 {name=l21 sig_type=std_logic lab=b4}
T {P4 B to vss} 1620 470 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1740 400 0 0 {name=CWB model=cparasitic C=20f spiceprefix=X}
T {contact bus} 1760 450 0 0 0.25 0.25 {}

N 2100 -480 2100 -410 {lab=src}
N 2060 -380 2040 -380 {lab=b2}
N 2100 -350 2100 370 {lab=plate_c}
N 2100 -220 2240 -220 {lab=plate_c}
N 2240 -220 2240 -190 {lab=plate_c}
N 2240 -130 2240 -80 {lab=inp}
N 2200 -160 2180 -160 {lab=r4}
N 2100 40 2240 40 {lab=plate_c}
N 2240 40 2240 90 {lab=plate_c}
N 2240 150 2240 200 {lab=inn}
N 2200 120 2180 120 {lab=r3}
N 2060 400 2040 400 {lab=b1}
N 2100 400 2100 430 {lab=vss}
N 2100 430 2100 600 {lab=vss}
N 2100 300 2240 300 {lab=plate_c}
N 2240 300 2240 370 {lab=plate_c}
N 2240 430 2240 600 {lab=vss}
N 2100 260 2000 260 {lab=plate_c}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 -380 0 0 {name=MB2C l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -380 0 0 {name=l22 sig_type=std_logic lab=b2}
N 2100 -380 2180 -380 {lab=vss}
C {lab_pin.sym} 2180 -380 0 1 {name=l23 sig_type=std_logic lab=vss}
T {P2 source to C} 2240 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 -160 0 0 {name=MR4C l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -160 0 0 {name=l24 sig_type=std_logic lab=r4}
N 2240 -160 2320 -160 {lab=vss}
C {lab_pin.sym} 2320 -160 0 1 {name=l25 sig_type=std_logic lab=vss}
T {P4 C to inp} 2380 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 120 0 0 {name=MR3C l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 120 0 0 {name=l26 sig_type=std_logic lab=r3}
N 2240 120 2320 120 {lab=vss}
C {lab_pin.sym} 2320 120 0 1 {name=l27 sig_type=std_logic lab=vss}
T {P3 C to inn} 2380 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 400 0 0 {name=MB1C l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 400 0 0 {name=l28 sig_type=std_logic lab=b1}
T {P1 C to vss, 139 Ohm
at ss_hot keeps contacts
under 0.7 V} 2080 470 0 1 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2240 400 0 0 {name=CWC model=cparasitic C=20f spiceprefix=X}
T {contact bus} 2260 450 0 0 0.25 0.25 {}

N 2600 -480 2600 -410 {lab=src}
N 2560 -380 2540 -380 {lab=b4}
N 2600 -350 2600 370 {lab=plate_d}
N 2600 -220 2740 -220 {lab=plate_d}
N 2740 -220 2740 -190 {lab=plate_d}
N 2740 -130 2740 -80 {lab=inp}
N 2700 -160 2680 -160 {lab=r2}
N 2600 40 2740 40 {lab=plate_d}
N 2740 40 2740 90 {lab=plate_d}
N 2740 150 2740 200 {lab=inn}
N 2700 120 2680 120 {lab=r1}
N 2560 400 2540 400 {lab=b3}
N 2600 400 2600 430 {lab=vss}
N 2600 430 2600 600 {lab=vss}
N 2600 300 2740 300 {lab=plate_d}
N 2740 300 2740 370 {lab=plate_d}
N 2740 430 2740 600 {lab=vss}
N 2600 260 2500 260 {lab=plate_d}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 -380 0 0 {name=MB4D l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -380 0 0 {name=l29 sig_type=std_logic lab=b4}
N 2600 -380 2680 -380 {lab=vss}
C {lab_pin.sym} 2680 -380 0 1 {name=l30 sig_type=std_logic lab=vss}
T {P4 source to D} 2740 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 -160 0 0 {name=MR2D l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 -160 0 0 {name=l31 sig_type=std_logic lab=r2}
N 2740 -160 2820 -160 {lab=vss}
C {lab_pin.sym} 2820 -160 0 1 {name=l32 sig_type=std_logic lab=vss}
T {P2 D to inp} 2880 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 120 0 0 {name=MR1D l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 120 0 0 {name=l33 sig_type=std_logic lab=r1}
N 2740 120 2820 120 {lab=vss}
C {lab_pin.sym} 2820 120 0 1 {name=l34 sig_type=std_logic lab=vss}
T {P1 D to inn} 2880 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 400 0 0 {name=MB3D l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 400 0 0 {name=l35 sig_type=std_logic lab=b3}
T {P3 D to vss} 2620 470 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2740 400 0 0 {name=CWD model=cparasitic C=20f spiceprefix=X}
T {contact bus} 2760 450 0 0 0.25 0.25 {}

N 1240 -80 3300 -80 {lab=inp}
N 1240 200 3300 200 {lab=inn}
N 3000 -80 3000 10 {lab=inp}
N 3000 70 3000 600 {lab=vss}
N 3160 200 3160 370 {lab=inn}
N 3160 430 3160 600 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 40 0 0 {name=CWP model=cparasitic C=30f spiceprefix=X}
T {route to Cin} 3020 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3160 400 0 0 {name=CWN model=cparasitic C=30f spiceprefix=X}
T {route to Cin} 3180 450 0 0 0.25 0.25 {}

v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spin: switch matrix and 200 uA plate source} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ib}
C {iopin.sym} -400 120 0 0 {name=p4 lab=plate_a}
C {iopin.sym} -400 160 0 0 {name=p5 lab=plate_b}
C {iopin.sym} -400 200 0 0 {name=p6 lab=plate_c}
C {iopin.sym} -400 240 0 0 {name=p7 lab=plate_d}
C {iopin.sym} -400 280 0 0 {name=p8 lab=inp}
C {iopin.sym} -400 320 0 0 {name=p9 lab=inn}
C {ipin.sym} -400 360 0 0 {name=p10 lab=b1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=b2}
C {ipin.sym} -400 440 0 0 {name=p12 lab=b3}
C {ipin.sym} -400 480 0 0 {name=p13 lab=b4}
C {ipin.sym} -400 520 0 0 {name=p14 lab=r1}
C {ipin.sym} -400 560 0 0 {name=p15 lab=r2}
C {ipin.sym} -400 600 0 0 {name=p16 lab=r3}
C {ipin.sym} -400 640 0 0 {name=p17 lab=r4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPR l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=xr}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=nb}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {10 uA reference, L = 2u for matching and ro} 60 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MPRC l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=ib}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=xr}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=vdda}
T {reference cascode, same density as the output} 760 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1400 0 0 0 {name=RB w=1u l=29u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 1400 30 0 0 {name=l10 lab=ib}
T {40 kOhm, 0.4 V drop holds MPR 0.41 V deep at ss_hot 3.0 V} 1460 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPO l=2u w=160u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l11 lab=xo}
C {lab_pin.sym} 2080 0 0 1 {name=l12 lab=nb}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 2120 0 0 0 {name=l14 lab=vdda}
T {20 fingers of MPR for 200 uA} 2160 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MPOC l=1u w=160u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l15 lab=src}
C {lab_pin.sym} 2780 0 0 1 {name=l16 lab=ib}
C {lab_pin.sym} 2820 -30 0 0 {name=l17 lab=xo}
C {lab_pin.sym} 2820 0 0 0 {name=l18 lab=vdda}
T {20 fingers of MPRC, 32 MOhm out at ss_hot} 2860 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 0 0 0 {name=MB1A l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l19 lab=src}
C {lab_pin.sym} 3480 0 0 1 {name=l20 lab=b1}
C {lab_pin.sym} 3520 30 0 0 {name=l21 lab=plate_a}
C {lab_pin.sym} 3520 0 0 0 {name=l22 lab=vss}
T {P1 source to A, in series with the source so R is free} 3560 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MB1C l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=plate_c}
C {lab_pin.sym} -20 300 0 1 {name=l24 lab=b1}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=vss}
T {P1 C to vss, 139 Ohm at ss_hot keeps contacts under 0.7 V} 60 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MB2C l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l27 lab=src}
C {lab_pin.sym} 680 300 0 1 {name=l28 lab=b2}
C {lab_pin.sym} 720 330 0 0 {name=l29 lab=plate_c}
C {lab_pin.sym} 720 300 0 0 {name=l30 lab=vss}
T {P2 source to C} 760 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MB2A l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l31 lab=plate_a}
C {lab_pin.sym} 1380 300 0 1 {name=l32 lab=b2}
C {lab_pin.sym} 1420 330 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1420 300 0 0 {name=l34 lab=vss}
T {P2 A to vss} 1460 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=MB3B l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l35 lab=src}
C {lab_pin.sym} 2080 300 0 1 {name=l36 lab=b3}
C {lab_pin.sym} 2120 330 0 0 {name=l37 lab=plate_b}
C {lab_pin.sym} 2120 300 0 0 {name=l38 lab=vss}
T {P3 source to B} 2160 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 300 0 0 {name=MB3D l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l39 lab=plate_d}
C {lab_pin.sym} 2780 300 0 1 {name=l40 lab=b3}
C {lab_pin.sym} 2820 330 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 2820 300 0 0 {name=l42 lab=vss}
T {P3 D to vss} 2860 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 300 0 0 {name=MB4D l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 270 0 0 {name=l43 lab=src}
C {lab_pin.sym} 3480 300 0 1 {name=l44 lab=b4}
C {lab_pin.sym} 3520 330 0 0 {name=l45 lab=plate_d}
C {lab_pin.sym} 3520 300 0 0 {name=l46 lab=vss}
T {P4 source to D} 3560 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MB4B l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l47 lab=plate_b}
C {lab_pin.sym} -20 600 0 1 {name=l48 lab=b4}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l50 lab=vss}
T {P4 B to vss} 60 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 600 0 0 {name=MR1B l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l51 lab=plate_b}
C {lab_pin.sym} 680 600 0 1 {name=l52 lab=r1}
C {lab_pin.sym} 720 630 0 0 {name=l53 lab=inp}
C {lab_pin.sym} 720 600 0 0 {name=l54 lab=vss}
T {P1 B to inp, 158 Ohm at ss, 125 C, 3.0 V (200 allowed)} 760 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MR1D l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l55 lab=plate_d}
C {lab_pin.sym} 1380 600 0 1 {name=l56 lab=r1}
C {lab_pin.sym} 1420 630 0 0 {name=l57 lab=inn}
C {lab_pin.sym} 1420 600 0 0 {name=l58 lab=vss}
T {P1 D to inn} 1460 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=MR2D l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l59 lab=plate_d}
C {lab_pin.sym} 2080 600 0 1 {name=l60 lab=r2}
C {lab_pin.sym} 2120 630 0 0 {name=l61 lab=inp}
C {lab_pin.sym} 2120 600 0 0 {name=l62 lab=vss}
T {P2 D to inp} 2160 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 600 0 0 {name=MR2B l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l63 lab=plate_b}
C {lab_pin.sym} 2780 600 0 1 {name=l64 lab=r2}
C {lab_pin.sym} 2820 630 0 0 {name=l65 lab=inn}
C {lab_pin.sym} 2820 600 0 0 {name=l66 lab=vss}
T {P2 B to inn} 2860 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 600 0 0 {name=MR3A l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 570 0 0 {name=l67 lab=plate_a}
C {lab_pin.sym} 3480 600 0 1 {name=l68 lab=r3}
C {lab_pin.sym} 3520 630 0 0 {name=l69 lab=inp}
C {lab_pin.sym} 3520 600 0 0 {name=l70 lab=vss}
T {P3 A to inp} 3560 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MR3C l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l71 lab=plate_c}
C {lab_pin.sym} -20 900 0 1 {name=l72 lab=r3}
C {lab_pin.sym} 20 930 0 0 {name=l73 lab=inn}
C {lab_pin.sym} 20 900 0 0 {name=l74 lab=vss}
T {P3 C to inn} 60 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 900 0 0 {name=MR4C l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l75 lab=plate_c}
C {lab_pin.sym} 680 900 0 1 {name=l76 lab=r4}
C {lab_pin.sym} 720 930 0 0 {name=l77 lab=inp}
C {lab_pin.sym} 720 900 0 0 {name=l78 lab=vss}
T {P4 C to inp} 760 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 900 0 0 {name=MR4A l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l79 lab=plate_a}
C {lab_pin.sym} 1380 900 0 1 {name=l80 lab=r4}
C {lab_pin.sym} 1420 930 0 0 {name=l81 lab=inn}
C {lab_pin.sym} 1420 900 0 0 {name=l82 lab=vss}
T {P4 A to inn} 1460 840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2100 900 0 0 {name=CWS model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 2100 870 0 0 {name=l83 lab=src}
C {lab_pin.sym} 2100 930 0 0 {name=l84 lab=vss}
T {source bus to eight switches} 2160 840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 900 0 0 {name=CWP model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2800 870 0 0 {name=l85 lab=inp}
C {lab_pin.sym} 2800 930 0 0 {name=l86 lab=vss}
T {route to Cin} 2860 840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3500 900 0 0 {name=CWN model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3500 870 0 0 {name=l87 lab=inn}
C {lab_pin.sym} 3500 930 0 0 {name=l88 lab=vss}
T {route to Cin} 3560 840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CWA model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l89 lab=plate_a}
C {lab_pin.sym} 0 1230 0 0 {name=l90 lab=vss}
T {contact bus} 60 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 1200 0 0 {name=CWB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 1170 0 0 {name=l91 lab=plate_b}
C {lab_pin.sym} 700 1230 0 0 {name=l92 lab=vss}
T {contact bus} 760 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1200 0 0 {name=CWC model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l93 lab=plate_c}
C {lab_pin.sym} 1400 1230 0 0 {name=l94 lab=vss}
T {contact bus} 1460 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1200 0 0 {name=CWD model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l95 lab=plate_d}
C {lab_pin.sym} 2100 1230 0 0 {name=l96 lab=vss}
T {contact bus} 2160 1140 0 0 0.25 0.25 {}

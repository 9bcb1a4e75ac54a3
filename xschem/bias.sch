v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: reference mirrors and the VCM line} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=iref}
C {opin.sym} -400 120 0 0 {name=p4 lab=vcm}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ib_spin}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ib_s1}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ib_s2}
C {iopin.sym} -400 280 0 0 {name=p8 lab=ib_sense}
C {iopin.sym} -400 320 0 0 {name=p9 lab=ib_int_i}
C {iopin.sym} -400 360 0 0 {name=p10 lab=ib_int_q}
C {iopin.sym} -400 400 0 0 {name=p11 lab=ib_gm_i}
C {iopin.sym} -400 440 0 0 {name=p12 lab=ib_gm_q}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNI l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {10 uA reference diode, long for matching} 60 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MNSP l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=ib_spin}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=iref}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=vss}
T {10 uA to spin} 760 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MNS1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=ib_s1}
C {lab_pin.sym} 1380 0 0 1 {name=l10 lab=iref}
C {lab_pin.sym} 1420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=vss}
T {10 uA to stage1} 1460 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 0 0 0 {name=MNS2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 lab=ib_s2}
C {lab_pin.sym} 2080 0 0 1 {name=l14 lab=iref}
C {lab_pin.sym} 2120 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l16 lab=vss}
T {10 uA to stage2} 2160 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MNSE l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l17 lab=ib_sense}
C {lab_pin.sym} 2780 0 0 1 {name=l18 lab=iref}
C {lab_pin.sym} 2820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l20 lab=vss}
T {5 uA to rrl_sense} 2860 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 0 0 0 {name=MNII l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l21 lab=ib_int_i}
C {lab_pin.sym} 3480 0 0 1 {name=l22 lab=iref}
C {lab_pin.sym} 3520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 3520 0 0 0 {name=l24 lab=vss}
T {5 uA to the in-phase integrator} 3560 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNIQ l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=ib_int_q}
C {lab_pin.sym} -20 300 0 1 {name=l26 lab=iref}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {5 uA to the quadrature integrator} 60 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MNGI l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l29 lab=ib_gm_i}
C {lab_pin.sym} 680 300 0 1 {name=l30 lab=iref}
C {lab_pin.sym} 720 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 300 0 0 {name=l32 lab=vss}
T {5 uA to the in-phase feedback gm} 760 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MNGQ l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l33 lab=ib_gm_q}
C {lab_pin.sym} 1380 300 0 1 {name=l34 lab=iref}
C {lab_pin.sym} 1420 330 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1420 300 0 0 {name=l36 lab=vss}
T {5 uA to the quadrature feedback gm} 1460 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=MNV l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l37 lab=pv}
C {lab_pin.sym} 2080 300 0 1 {name=l38 lab=iref}
C {lab_pin.sym} 2120 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2120 300 0 0 {name=l40 lab=vss}
T {2.5 uA for the VCM buffer} 2160 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 300 0 0 {name=MPV l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 0 {name=l41 lab=pv}
C {lab_pin.sym} 2780 300 0 1 {name=l42 lab=pv}
C {lab_pin.sym} 2820 270 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 2820 300 0 0 {name=l44 lab=vdda}
T {mirror diode} 2860 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 300 0 0 {name=MPT l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 330 0 0 {name=l45 lab=vt}
C {lab_pin.sym} 3480 300 0 1 {name=l46 lab=pv}
C {lab_pin.sym} 3520 270 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 3520 300 0 0 {name=l48 lab=vdda}
T {buffer tail 2.5 uA} 3560 240 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=RT w=0.5u l=292u model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 0 630 0 0 {name=l50 lab=vdiv}
T {upper divider arm, 0.79 MOhm, same width and bends as RB} 60 540 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=RB w=0.5u l=190u model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l71 lab=vdiv}
C {lab_pin.sym} 0 1230 0 0 {name=l72 lab=vss}
T {lower arm: vcm = 0.394 vdda, a ratio that tracks no absolute resistance} 60 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1200 0 0 {name=MPA l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1230 0 0 {name=l73 lab=da}
C {lab_pin.sym} 680 1200 0 1 {name=l74 lab=vdiv}
C {lab_pin.sym} 720 1170 0 0 {name=l75 lab=vt}
C {lab_pin.sym} 720 1200 0 0 {name=l76 lab=vt}
T {follower pair, PMOS for headroom at 3.0 V} 760 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1200 0 0 {name=MPB l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 0 {name=l77 lab=vcm}
C {lab_pin.sym} 1380 1200 0 1 {name=l78 lab=vcm}
C {lab_pin.sym} 1420 1170 0 0 {name=l79 lab=vt}
C {lab_pin.sym} 1420 1200 0 0 {name=l80 lab=vt}
T {follower pair, matched to MPA} 1460 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1200 0 0 {name=MNA l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l81 lab=da}
C {lab_pin.sym} 2080 1200 0 1 {name=l82 lab=da}
C {lab_pin.sym} 2120 1230 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2120 1200 0 0 {name=l84 lab=vss}
T {load mirror diode} 2160 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1200 0 0 {name=MNB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l85 lab=vcm}
C {lab_pin.sym} 2780 1200 0 1 {name=l86 lab=da}
C {lab_pin.sym} 2820 1230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2820 1200 0 0 {name=l88 lab=vss}
T {load mirror, drives vcm} 2860 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3500 1200 0 0 {name=CPDV model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3500 1170 0 0 {name=l89 lab=vdiv}
C {lab_pin.sym} 3500 1230 0 0 {name=l90 lab=vss}
T {divider tap} 3560 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=CV model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l51 lab=vcm}
C {lab_pin.sym} 700 630 0 0 {name=l52 lab=vss}
T {5 pF holds vcm against switch kicks and sets the buffer's dominant pole} 760 540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1400 600 0 0 {name=CPV model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l53 lab=vcm}
C {lab_pin.sym} 1400 630 0 0 {name=l54 lab=vss}
T {vcm runs to every block} 1460 540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2100 600 0 0 {name=CPSP model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l55 lab=ib_spin}
C {lab_pin.sym} 2100 630 0 0 {name=l56 lab=vss}
T {bias line to spin} 2160 540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 600 0 0 {name=CPS1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2800 570 0 0 {name=l57 lab=ib_s1}
C {lab_pin.sym} 2800 630 0 0 {name=l58 lab=vss}
T {bias line to stage1} 2860 540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3500 600 0 0 {name=CPS2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3500 570 0 0 {name=l59 lab=ib_s2}
C {lab_pin.sym} 3500 630 0 0 {name=l60 lab=vss}
T {bias line to stage2} 3560 540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CPSE model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l61 lab=ib_sense}
C {lab_pin.sym} 0 930 0 0 {name=l62 lab=vss}
T {bias line to rrl_sense} 60 840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 900 0 0 {name=CPII model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 700 870 0 0 {name=l63 lab=ib_int_i}
C {lab_pin.sym} 700 930 0 0 {name=l64 lab=vss}
T {bias line to the in-phase integrator} 760 840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1400 900 0 0 {name=CPIQ model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1400 870 0 0 {name=l65 lab=ib_int_q}
C {lab_pin.sym} 1400 930 0 0 {name=l66 lab=vss}
T {bias line to the quadrature integrator} 1460 840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2100 900 0 0 {name=CPGI model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2100 870 0 0 {name=l67 lab=ib_gm_i}
C {lab_pin.sym} 2100 930 0 0 {name=l68 lab=vss}
T {bias line to the in-phase feedback gm} 2160 840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 900 0 0 {name=CPGQ model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2800 870 0 0 {name=l69 lab=ib_gm_q}
C {lab_pin.sym} 2800 930 0 0 {name=l70 lab=vss}
T {bias line to the quadrature feedback gm} 2860 840 0 0 0.25 0.25 {}

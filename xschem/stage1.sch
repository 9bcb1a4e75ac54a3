v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage1: capacitively coupled chopper first stage, PMOS-input folded cascode} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vcm}
C {iopin.sym} -400 160 0 0 {name=p5 lab=inp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=inn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=outp}
C {ipin.sym} -400 280 0 0 {name=p8 lab=outn}
C {opin.sym} -400 320 0 0 {name=p9 lab=o1p}
C {opin.sym} -400 360 0 0 {name=p10 lab=o1n}
C {ipin.sym} -400 400 0 0 {name=p11 lab=vg2}
C {iopin.sym} -400 440 0 0 {name=p12 lab=ifip}
C {iopin.sym} -400 480 0 0 {name=p13 lab=ifin}
C {iopin.sym} -400 520 0 0 {name=p14 lab=ifqp}
C {iopin.sym} -400 560 0 0 {name=p15 lab=ifqn}
C {iopin.sym} -400 600 0 0 {name=p16 lab=dump}
C {ipin.sym} -400 640 0 0 {name=p17 lab=c}
C {ipin.sym} -400 680 0 0 {name=p18 lab=cn}
C {ipin.sym} -400 720 0 0 {name=p19 lab=c2}
C {ipin.sym} -400 760 0 0 {name=p20 lab=c2n}
C {ipin.sym} -400 800 0 0 {name=p21 lab=fa}
C {ipin.sym} -400 840 0 0 {name=p22 lab=fan}
C {ipin.sym} -400 880 0 0 {name=p23 lab=fb}
C {ipin.sym} -400 920 0 0 {name=p24 lab=fbn}
C {ipin.sym} -400 960 0 0 {name=p25 lab=tie}
C {opin.sym} -400 1000 0 0 {name=p26 lab=cmo}
C {ipin.sym} -400 1040 0 0 {name=p27 lab=cmi}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CIN1A model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=g1}
T {Cin 40 pF as six 6.67 pF units, 75 um model limit} 60 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CIN1B model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 700 30 0 0 {name=l4 lab=g1}
T {Cin unit} 760 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CIN1C model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 1400 30 0 0 {name=l6 lab=g1}
T {Cin unit} 1460 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CIN1D model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 2100 30 0 0 {name=l8 lab=g1}
T {Cin unit} 2160 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=CIN1E model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 2800 30 0 0 {name=l10 lab=g1}
T {Cin unit} 2860 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3500 0 0 0 {name=CIN1F model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -30 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 3500 30 0 0 {name=l12 lab=g1}
T {Cin unit} 3560 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CIN2A model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 0 330 0 0 {name=l14 lab=g2}
T {Cin 40 pF as six 6.67 pF units} 60 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=CIN2B model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 700 330 0 0 {name=l16 lab=g2}
T {Cin unit} 760 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=CIN2C model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 1400 330 0 0 {name=l18 lab=g2}
T {Cin unit} 1460 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 300 0 0 {name=CIN2D model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 270 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 2100 330 0 0 {name=l20 lab=g2}
T {Cin unit} 2160 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2800 300 0 0 {name=CIN2E model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 2800 330 0 0 {name=l22 lab=g2}
T {Cin unit} 2860 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3500 300 0 0 {name=CIN2F model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 270 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 3500 330 0 0 {name=l24 lab=g2}
T {Cin unit} 3560 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CFB1 model=cap_cmim w=5.15u l=5.15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l25 lab=k1}
C {lab_pin.sym} 0 630 0 0 {name=l26 lab=g1}
T {Cfb 40 fF for Cin/Cfb = 1000, below the 7 um characterised size} 60 540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=CFB2 model=cap_cmim w=5.15u l=5.15u m=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l27 lab=k2}
C {lab_pin.sym} 700 630 0 0 {name=l28 lab=g2}
T {Cfb 40 fF} 760 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MFA1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 1380 600 0 1 {name=l30 lab=fa}
C {lab_pin.sym} 1420 630 0 0 {name=l31 lab=k1}
C {lab_pin.sym} 1420 600 0 0 {name=l32 lab=vss}
T {small: drives only Cfb} 1460 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MFA1P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 2080 600 0 1 {name=l34 lab=fan}
C {lab_pin.sym} 2120 570 0 0 {name=l35 lab=k1}
C {lab_pin.sym} 2120 600 0 0 {name=l36 lab=vdda}
T {pairs the NMOS for the upper swing} 2160 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 600 0 0 {name=MFA2N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 2780 600 0 1 {name=l38 lab=fa}
C {lab_pin.sym} 2820 630 0 0 {name=l39 lab=k2}
C {lab_pin.sym} 2820 600 0 0 {name=l40 lab=vss}
T {straight half} 2860 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 600 0 0 {name=MFA2P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 630 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 3480 600 0 1 {name=l42 lab=fan}
C {lab_pin.sym} 3520 570 0 0 {name=l43 lab=k2}
C {lab_pin.sym} 3520 600 0 0 {name=l44 lab=vdda}
T {straight half} 3560 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MFB1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l45 lab=outp}
C {lab_pin.sym} -20 900 0 1 {name=l46 lab=fb}
C {lab_pin.sym} 20 930 0 0 {name=l47 lab=k1}
C {lab_pin.sym} 20 900 0 0 {name=l48 lab=vss}
T {crossed half} 60 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 900 0 0 {name=MFB1P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 930 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 680 900 0 1 {name=l50 lab=fbn}
C {lab_pin.sym} 720 870 0 0 {name=l51 lab=k1}
C {lab_pin.sym} 720 900 0 0 {name=l52 lab=vdda}
T {crossed half} 760 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 900 0 0 {name=MFB2N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l53 lab=outn}
C {lab_pin.sym} 1380 900 0 1 {name=l54 lab=fb}
C {lab_pin.sym} 1420 930 0 0 {name=l55 lab=k2}
C {lab_pin.sym} 1420 900 0 0 {name=l56 lab=vss}
T {crossed half} 1460 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 900 0 0 {name=MFB2P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 0 {name=l57 lab=outn}
C {lab_pin.sym} 2080 900 0 1 {name=l58 lab=fbn}
C {lab_pin.sym} 2120 870 0 0 {name=l59 lab=k2}
C {lab_pin.sym} 2120 900 0 0 {name=l60 lab=vdda}
T {crossed half} 2160 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 900 0 0 {name=MT1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l61 lab=g1}
C {lab_pin.sym} 2780 900 0 1 {name=l62 lab=tie}
C {lab_pin.sym} 2820 930 0 0 {name=l63 lab=vcm}
C {lab_pin.sym} 2820 900 0 0 {name=l64 lab=vss}
T {charges 46 pF in well under a period} 2860 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 900 0 0 {name=MT2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 870 0 0 {name=l65 lab=g2}
C {lab_pin.sym} 3480 900 0 1 {name=l66 lab=tie}
C {lab_pin.sym} 3520 930 0 0 {name=l67 lab=vcm}
C {lab_pin.sym} 3520 900 0 0 {name=l68 lab=vss}
T {tie} 3560 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MT3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l69 lab=k1}
C {lab_pin.sym} -20 1200 0 1 {name=l70 lab=tie}
C {lab_pin.sym} 20 1230 0 0 {name=l71 lab=vcm}
C {lab_pin.sym} 20 1200 0 0 {name=l72 lab=vss}
T {empties Cfb while settling} 60 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1200 0 0 {name=MT4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l73 lab=k2}
C {lab_pin.sym} 680 1200 0 1 {name=l74 lab=tie}
C {lab_pin.sym} 720 1230 0 0 {name=l75 lab=vcm}
C {lab_pin.sym} 720 1200 0 0 {name=l76 lab=vss}
T {tie} 760 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1200 0 0 {name=MR1A l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1230 0 0 {name=l77 lab=r1}
C {lab_pin.sym} 1380 1200 0 1 {name=l78 lab=r1}
C {lab_pin.sym} 1420 1170 0 0 {name=l79 lab=g1}
C {lab_pin.sym} 1420 1200 0 0 {name=l80 lab=vdda}
T {pseudo-resistor across Cfb, wells at vdda} 1460 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1200 0 0 {name=MR1B l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 0 {name=l81 lab=r1}
C {lab_pin.sym} 2080 1200 0 1 {name=l82 lab=r1}
C {lab_pin.sym} 2120 1170 0 0 {name=l83 lab=k1}
C {lab_pin.sym} 2120 1200 0 0 {name=l84 lab=vdda}
T {back-to-back half} 2160 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1200 0 0 {name=MR2A l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1230 0 0 {name=l85 lab=r2}
C {lab_pin.sym} 2780 1200 0 1 {name=l86 lab=r2}
C {lab_pin.sym} 2820 1170 0 0 {name=l87 lab=g2}
C {lab_pin.sym} 2820 1200 0 0 {name=l88 lab=vdda}
T {pseudo-resistor} 2860 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 1200 0 0 {name=MR2B l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1230 0 0 {name=l89 lab=r2}
C {lab_pin.sym} 3480 1200 0 1 {name=l90 lab=r2}
C {lab_pin.sym} 3520 1170 0 0 {name=l91 lab=k2}
C {lab_pin.sym} 3520 1200 0 0 {name=l92 lab=vdda}
T {back-to-back half} 3560 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MP1A l=2u w=500u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l93 lab=ifip}
C {lab_pin.sym} -20 1500 0 1 {name=l94 lab=g1}
C {lab_pin.sym} 20 1470 0 0 {name=l95 lab=ts}
C {lab_pin.sym} 20 1500 0 0 {name=l96 lab=vdda}
T {2000 um2 a side for 1/f, 4.2 pF gate under Cin/8} 60 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1500 0 0 {name=MP1B l=2u w=500u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1530 0 0 {name=l97 lab=ifip}
C {lab_pin.sym} 680 1500 0 1 {name=l98 lab=g1}
C {lab_pin.sym} 720 1470 0 0 {name=l99 lab=ts}
C {lab_pin.sym} 720 1500 0 0 {name=l100 lab=vdda}
T {second unit of side 1} 760 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1500 0 0 {name=MP2A l=2u w=500u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 0 {name=l101 lab=ifin}
C {lab_pin.sym} 1380 1500 0 1 {name=l102 lab=g2}
C {lab_pin.sym} 1420 1470 0 0 {name=l103 lab=ts}
C {lab_pin.sym} 1420 1500 0 0 {name=l104 lab=vdda}
T {side 2} 1460 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1500 0 0 {name=MP2B l=2u w=500u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 0 {name=l105 lab=ifin}
C {lab_pin.sym} 2080 1500 0 1 {name=l106 lab=g2}
C {lab_pin.sym} 2120 1470 0 0 {name=l107 lab=ts}
C {lab_pin.sym} 2120 1500 0 0 {name=l108 lab=vdda}
T {side 2} 2160 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1500 0 0 {name=MPT l=2u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1530 0 0 {name=l109 lab=ts}
C {lab_pin.sym} 2780 1500 0 1 {name=l110 lab=ib}
C {lab_pin.sym} 2820 1470 0 0 {name=l111 lab=vdda}
C {lab_pin.sym} 2820 1500 0 0 {name=l112 lab=vdda}
T {tail 100 uA, 10x the reference} 2860 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 1500 0 0 {name=MPB l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1530 0 0 {name=l113 lab=ib}
C {lab_pin.sym} 3480 1500 0 1 {name=l114 lab=ib}
C {lab_pin.sym} 3520 1470 0 0 {name=l115 lab=vdda}
C {lab_pin.sym} 3520 1500 0 0 {name=l116 lab=vdda}
T {10 uA reference diode} 3560 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MPN l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l117 lab=vbn}
C {lab_pin.sym} -20 1800 0 1 {name=l118 lab=ib}
C {lab_pin.sym} 20 1770 0 0 {name=l119 lab=vdda}
C {lab_pin.sym} 20 1800 0 0 {name=l120 lab=vdda}
T {10 uA into the sink bias diode} 60 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1800 0 0 {name=MNB l=16u w=12.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1770 0 0 {name=l121 lab=vbn}
C {lab_pin.sym} 680 1800 0 1 {name=l122 lab=vbn}
C {lab_pin.sym} 720 1830 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 720 1800 0 0 {name=l124 lab=vss}
T {sink bias diode, 1/6.5 of a sink} 760 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1800 0 0 {name=MPC l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1830 0 0 {name=l125 lab=vcn}
C {lab_pin.sym} 1380 1800 0 1 {name=l126 lab=ib}
C {lab_pin.sym} 1420 1770 0 0 {name=l127 lab=vdda}
C {lab_pin.sym} 1420 1800 0 0 {name=l128 lab=vdda}
T {5 uA for the cascode bias} 1460 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1800 0 0 {name=MNC l=4u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 0 {name=l129 lab=vcn}
C {lab_pin.sym} 2080 1800 0 1 {name=l130 lab=vcn}
C {lab_pin.sym} 2120 1830 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2120 1800 0 0 {name=l132 lab=vss}
T {high Vgs sets vcn near 1.3 V} 2160 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1800 0 0 {name=MNP l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 0 {name=l133 lab=vcp}
C {lab_pin.sym} 2780 1800 0 1 {name=l134 lab=vbn}
C {lab_pin.sym} 2820 1830 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2820 1800 0 0 {name=l136 lab=vss}
T {5 uA for the PMOS cascode bias} 2860 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 1800 0 0 {name=MPP l=4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1830 0 0 {name=l137 lab=vcp}
C {lab_pin.sym} 3480 1800 0 1 {name=l138 lab=vcp}
C {lab_pin.sym} 3520 1770 0 0 {name=l139 lab=vdda}
C {lab_pin.sym} 3520 1800 0 0 {name=l140 lab=vdda}
T {high Vsg puts vcp near 1.4 V} 3560 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=MNS1 l=16u w=82u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l141 lab=ifip}
C {lab_pin.sym} -20 2100 0 1 {name=l142 lab=vbn}
C {lab_pin.sym} 20 2130 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 20 2100 0 0 {name=l144 lab=vss}
T {65 uA, 0.45 V overdrive and 1300 um2 keep its 1/f low} 60 2040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2100 0 0 {name=MNS2 l=16u w=82u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2070 0 0 {name=l145 lab=ifin}
C {lab_pin.sym} 680 2100 0 1 {name=l146 lab=vbn}
C {lab_pin.sym} 720 2130 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 720 2100 0 0 {name=l148 lab=vss}
T {sink side 2} 760 2040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2100 0 0 {name=MD1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 0 {name=l149 lab=ifip}
C {lab_pin.sym} 1380 2100 0 1 {name=l150 lab=c}
C {lab_pin.sym} 1420 2130 0 0 {name=l151 lab=hn}
C {lab_pin.sym} 1420 2100 0 0 {name=l152 lab=vss}
T {straight, a few ohms beside the cascode} 1460 2040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2100 0 0 {name=MD2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2070 0 0 {name=l153 lab=ifin}
C {lab_pin.sym} 2080 2100 0 1 {name=l154 lab=c}
C {lab_pin.sym} 2120 2130 0 0 {name=l155 lab=hp}
C {lab_pin.sym} 2120 2100 0 0 {name=l156 lab=vss}
T {straight} 2160 2040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2100 0 0 {name=MD3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2070 0 0 {name=l157 lab=ifip}
C {lab_pin.sym} 2780 2100 0 1 {name=l158 lab=cn}
C {lab_pin.sym} 2820 2130 0 0 {name=l159 lab=hp}
C {lab_pin.sym} 2820 2100 0 0 {name=l160 lab=vss}
T {crossed} 2860 2040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 2100 0 0 {name=MD4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2070 0 0 {name=l161 lab=ifin}
C {lab_pin.sym} 3480 2100 0 1 {name=l162 lab=cn}
C {lab_pin.sym} 3520 2130 0 0 {name=l163 lab=hn}
C {lab_pin.sym} 3520 2100 0 0 {name=l164 lab=vss}
T {crossed} 3560 2040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MQ1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l165 lab=ifqp}
C {lab_pin.sym} -20 2400 0 1 {name=l166 lab=c2}
C {lab_pin.sym} 20 2430 0 0 {name=l167 lab=ifip}
C {lab_pin.sym} 20 2400 0 0 {name=l168 lab=vss}
T {straight, carries up to 3 uA} 60 2340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2400 0 0 {name=MQ2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2370 0 0 {name=l169 lab=ifqn}
C {lab_pin.sym} 680 2400 0 1 {name=l170 lab=c2}
C {lab_pin.sym} 720 2430 0 0 {name=l171 lab=ifin}
C {lab_pin.sym} 720 2400 0 0 {name=l172 lab=vss}
T {straight} 760 2340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2400 0 0 {name=MQ3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 0 {name=l173 lab=ifqp}
C {lab_pin.sym} 1380 2400 0 1 {name=l174 lab=c2n}
C {lab_pin.sym} 1420 2430 0 0 {name=l175 lab=ifin}
C {lab_pin.sym} 1420 2400 0 0 {name=l176 lab=vss}
T {crossed} 1460 2340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2400 0 0 {name=MQ4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 0 {name=l177 lab=ifqn}
C {lab_pin.sym} 2080 2400 0 1 {name=l178 lab=c2n}
C {lab_pin.sym} 2120 2430 0 0 {name=l179 lab=ifip}
C {lab_pin.sym} 2120 2400 0 0 {name=l180 lab=vss}
T {crossed} 2160 2340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2400 0 0 {name=MCN1 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2370 0 0 {name=l181 lab=o1n}
C {lab_pin.sym} 2780 2400 0 1 {name=l182 lab=vcn}
C {lab_pin.sym} 2820 2430 0 0 {name=l183 lab=hn}
C {lab_pin.sym} 2820 2400 0 0 {name=l184 lab=vss}
T {15 uA, 0.15 V overdrive} 2860 2340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 2400 0 0 {name=MCN2 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2370 0 0 {name=l185 lab=o1p}
C {lab_pin.sym} 3480 2400 0 1 {name=l186 lab=vcn}
C {lab_pin.sym} 3520 2430 0 0 {name=l187 lab=hp}
C {lab_pin.sym} 3520 2400 0 0 {name=l188 lab=vss}
T {cascode side 2} 3560 2340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2700 0 0 {name=MS1 l=12u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2730 0 0 {name=l189 lab=u1}
C {lab_pin.sym} -20 2700 0 1 {name=l190 lab=cmi}
C {lab_pin.sym} 20 2670 0 0 {name=l191 lab=vdda}
C {lab_pin.sym} 20 2700 0 0 {name=l192 lab=vdda}
T {15 uA, low gm and 144 um2 for 1/f, 3x the CMFB diode} 60 2640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2700 0 0 {name=MS2 l=12u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2730 0 0 {name=l193 lab=u2}
C {lab_pin.sym} 680 2700 0 1 {name=l194 lab=cmi}
C {lab_pin.sym} 720 2670 0 0 {name=l195 lab=vdda}
C {lab_pin.sym} 720 2700 0 0 {name=l196 lab=vdda}
T {source side 2} 760 2640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2700 0 0 {name=MU1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2730 0 0 {name=l197 lab=u1}
C {lab_pin.sym} 1380 2700 0 1 {name=l198 lab=cn}
C {lab_pin.sym} 1420 2670 0 0 {name=l199 lab=wn}
C {lab_pin.sym} 1420 2700 0 0 {name=l200 lab=vdda}
T {straight, on while c is high} 1460 2640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2700 0 0 {name=MU2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2730 0 0 {name=l201 lab=u2}
C {lab_pin.sym} 2080 2700 0 1 {name=l202 lab=cn}
C {lab_pin.sym} 2120 2670 0 0 {name=l203 lab=wp}
C {lab_pin.sym} 2120 2700 0 0 {name=l204 lab=vdda}
T {straight} 2160 2640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 2700 0 0 {name=MU3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2730 0 0 {name=l205 lab=u1}
C {lab_pin.sym} 2780 2700 0 1 {name=l206 lab=c}
C {lab_pin.sym} 2820 2670 0 0 {name=l207 lab=wp}
C {lab_pin.sym} 2820 2700 0 0 {name=l208 lab=vdda}
T {crossed} 2860 2640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 2700 0 0 {name=MU4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 2730 0 0 {name=l209 lab=u2}
C {lab_pin.sym} 3480 2700 0 1 {name=l210 lab=c}
C {lab_pin.sym} 3520 2670 0 0 {name=l211 lab=wn}
C {lab_pin.sym} 3520 2700 0 0 {name=l212 lab=vdda}
T {crossed} 3560 2640 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3000 0 0 {name=MCP1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 0 {name=l213 lab=o1n}
C {lab_pin.sym} -20 3000 0 1 {name=l214 lab=vcp}
C {lab_pin.sym} 20 2970 0 0 {name=l215 lab=wn}
C {lab_pin.sym} 20 3000 0 0 {name=l216 lab=vdda}
T {PMOS cascode, 15 uA} 60 2940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 3000 0 0 {name=MCP2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3030 0 0 {name=l217 lab=o1p}
C {lab_pin.sym} 680 3000 0 1 {name=l218 lab=vcp}
C {lab_pin.sym} 720 2970 0 0 {name=l219 lab=wp}
C {lab_pin.sym} 720 3000 0 0 {name=l220 lab=vdda}
T {cascode side 2} 760 2940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 3000 0 0 {name=MCT1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 3030 0 0 {name=l221 lab=ca}
C {lab_pin.sym} 1380 3000 0 1 {name=l222 lab=ib}
C {lab_pin.sym} 1420 2970 0 0 {name=l223 lab=vdda}
C {lab_pin.sym} 1420 3000 0 0 {name=l224 lab=vdda}
T {5 uA tail} 1460 2940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3000 0 0 {name=MCT2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3030 0 0 {name=l225 lab=cb}
C {lab_pin.sym} 2080 3000 0 1 {name=l226 lab=ib}
C {lab_pin.sym} 2120 2970 0 0 {name=l227 lab=vdda}
C {lab_pin.sym} 2120 3000 0 0 {name=l228 lab=vdda}
T {5 uA tail} 2160 2940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 3000 0 0 {name=MCA1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 3030 0 0 {name=l229 lab=cx}
C {lab_pin.sym} 2780 3000 0 1 {name=l230 lab=o1p}
C {lab_pin.sym} 2820 2970 0 0 {name=l231 lab=ca}
C {lab_pin.sym} 2820 3000 0 0 {name=l232 lab=vdda}
T {senses o1p} 2860 2940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 3000 0 0 {name=MCA2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 3030 0 0 {name=l233 lab=cy}
C {lab_pin.sym} 3480 3000 0 1 {name=l234 lab=vg2}
C {lab_pin.sym} 3520 2970 0 0 {name=l235 lab=ca}
C {lab_pin.sym} 3520 3000 0 0 {name=l236 lab=vdda}
T {reference} 3560 2940 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3300 0 0 {name=MCB1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 0 {name=l237 lab=cx}
C {lab_pin.sym} -20 3300 0 1 {name=l238 lab=o1n}
C {lab_pin.sym} 20 3270 0 0 {name=l239 lab=cb}
C {lab_pin.sym} 20 3300 0 0 {name=l240 lab=vdda}
T {senses o1n} 60 3240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 3300 0 0 {name=MCB2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3330 0 0 {name=l241 lab=cy}
C {lab_pin.sym} 680 3300 0 1 {name=l242 lab=vg2}
C {lab_pin.sym} 720 3270 0 0 {name=l243 lab=cb}
C {lab_pin.sym} 720 3300 0 0 {name=l244 lab=vdda}
T {reference} 760 3240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3300 0 0 {name=MNX l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3270 0 0 {name=l245 lab=cx}
C {lab_pin.sym} 1380 3300 0 1 {name=l246 lab=cx}
C {lab_pin.sym} 1420 3330 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 1420 3300 0 0 {name=l248 lab=vss}
T {sense diode} 1460 3240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3300 0 0 {name=MNY l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3270 0 0 {name=l249 lab=cy}
C {lab_pin.sym} 2080 3300 0 1 {name=l250 lab=cy}
C {lab_pin.sym} 2120 3330 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 2120 3300 0 0 {name=l252 lab=vss}
T {reference diode, balances the pairs} 2160 3240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 3300 0 0 {name=MNXM l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 3270 0 0 {name=l253 lab=cmo}
C {lab_pin.sym} 2780 3300 0 1 {name=l254 lab=cx}
C {lab_pin.sym} 2820 3330 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 2820 3300 0 0 {name=l256 lab=vss}
T {5 uA into the source bias} 2860 3240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 3300 0 0 {name=MPD l=12u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 3330 0 0 {name=l257 lab=cmo}
C {lab_pin.sym} 3480 3300 0 1 {name=l258 lab=cmo}
C {lab_pin.sym} 3520 3270 0 0 {name=l259 lab=vdda}
C {lab_pin.sym} 3520 3300 0 0 {name=l260 lab=vdda}
T {source bias diode; cmo joins cmi at the level above, a loop-test point} 3560 3240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3600 0 0 {name=MND l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l261 lab=dump}
C {lab_pin.sym} -20 3600 0 1 {name=l262 lab=dump}
C {lab_pin.sym} 20 3630 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 20 3600 0 0 {name=l264 lab=vss}
T {takes up to 15 uA near the folded nodes' potential} 60 3540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 3600 0 0 {name=CPG1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 700 3570 0 0 {name=l265 lab=g1}
C {lab_pin.sym} 700 3630 0 0 {name=l266 lab=vss}
T {gate node wiring across the pair} 760 3540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1400 3600 0 0 {name=CPG2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1400 3570 0 0 {name=l267 lab=g2}
C {lab_pin.sym} 1400 3630 0 0 {name=l268 lab=vss}
T {gate node wiring} 1460 3540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2100 3600 0 0 {name=CPF1 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 2100 3570 0 0 {name=l269 lab=ifip}
C {lab_pin.sym} 2100 3630 0 0 {name=l270 lab=vss}
T {folded node wiring} 2160 3540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 3600 0 0 {name=CPF2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 2800 3570 0 0 {name=l271 lab=ifin}
C {lab_pin.sym} 2800 3630 0 0 {name=l272 lab=vss}
T {folded node wiring} 2860 3540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3500 3600 0 0 {name=CPO1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3500 3570 0 0 {name=l273 lab=o1p}
C {lab_pin.sym} 3500 3630 0 0 {name=l274 lab=vss}
T {output wiring} 3560 3540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 3900 0 0 {name=CPO2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 3870 0 0 {name=l275 lab=o1n}
C {lab_pin.sym} 0 3930 0 0 {name=l276 lab=vss}
T {output wiring} 60 3840 0 0 0.25 0.25 {}

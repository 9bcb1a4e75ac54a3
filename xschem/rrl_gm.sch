v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rrl_gm: feedback transconductor, rppd-degenerated PMOS pair, 2 uS, +-2.3 uA, steered to dump when en=0} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 160 0 0 {name=p5 lab=inn}
C {opin.sym} -400 200 0 0 {name=p6 lab=outp}
C {opin.sym} -400 240 0 0 {name=p7 lab=outn}
C {iopin.sym} -400 280 0 0 {name=p8 lab=dump}
C {ipin.sym} -400 320 0 0 {name=p9 lab=en}
C {ipin.sym} -400 360 0 0 {name=p10 lab=enn}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MREF l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {reference diode, 5 uA from ib, Vov about 0.3 V} 60 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MTA l=4u w=2.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l5 lab=sa}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=ib}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=vdda}
T {tail 3.5 uA, covers 3 uA swing plus 0.5 uA floor} 760 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MTB l=4u w=2.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l9 lab=sb}
C {lab_pin.sym} 1380 0 0 1 {name=l10 lab=ib}
C {lab_pin.sym} 1420 -30 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=vdda}
T {tail 3.5 uA, matched to MTA} 1460 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MA l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l13 lab=da}
C {lab_pin.sym} 2080 0 0 1 {name=l14 lab=inn}
C {lab_pin.sym} 2120 -30 0 0 {name=l15 lab=sa}
C {lab_pin.sym} 2120 0 0 0 {name=l16 lab=sa}
T {pair side of outp, 1/gm 19 kOhm at 3.5 uA, own well} 2160 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MB l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l17 lab=db}
C {lab_pin.sym} 2780 0 0 1 {name=l18 lab=inp}
C {lab_pin.sym} 2820 -30 0 0 {name=l19 lab=sb}
C {lab_pin.sym} 2820 0 0 0 {name=l20 lab=sb}
T {pair side of outn, matched to MA} 2860 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3500 0 0 0 {name=RDEG w=0.5u l=84u model=rppd body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 3500 -30 0 0 {name=l21 lab=sa}
C {lab_pin.sym} 3500 30 0 0 {name=l22 lab=sb}
T {430 kOhm degeneration: 2 uS with 2/gm, 2.3 uA at 1 V} 3560 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MSAP l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l23 lab=outp}
C {lab_pin.sym} -20 300 0 1 {name=l24 lab=en}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=da}
C {lab_pin.sym} 20 300 0 0 {name=l26 lab=vss}
T {en switch, under 5 kOhm on at 0.8 V} 60 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MSAD l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l27 lab=dump}
C {lab_pin.sym} 680 300 0 1 {name=l28 lab=enn}
C {lab_pin.sym} 720 330 0 0 {name=l29 lab=da}
C {lab_pin.sym} 720 300 0 0 {name=l30 lab=vss}
T {dump switch, matched to MSAP} 760 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MSBN l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 1380 300 0 1 {name=l32 lab=en}
C {lab_pin.sym} 1420 330 0 0 {name=l33 lab=db}
C {lab_pin.sym} 1420 300 0 0 {name=l34 lab=vss}
T {en switch, matched to MSAP} 1460 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 300 0 0 {name=MSBD l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l35 lab=dump}
C {lab_pin.sym} 2080 300 0 1 {name=l36 lab=enn}
C {lab_pin.sym} 2120 330 0 0 {name=l37 lab=db}
C {lab_pin.sym} 2120 300 0 0 {name=l38 lab=vss}
T {dump switch, matched to MSAP} 2160 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 300 0 0 {name=CPSA model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2800 270 0 0 {name=l39 lab=sa}
C {lab_pin.sym} 2800 330 0 0 {name=l40 lab=vss}
T {degeneration end} 2860 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3500 300 0 0 {name=CPSB model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3500 270 0 0 {name=l41 lab=sb}
C {lab_pin.sym} 3500 330 0 0 {name=l42 lab=vss}
T {degeneration end} 3560 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CPOP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 0 630 0 0 {name=l44 lab=vss}
T {output run to the folded node} 60 540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 600 0 0 {name=CPON model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 700 630 0 0 {name=l46 lab=vss}
T {output run to the folded node} 760 540 0 0 0.25 0.25 {}

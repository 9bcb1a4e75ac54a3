v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage2: Miller-compensated common-source output stage with CMFB} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vcm}
C {ipin.sym} -400 160 0 0 {name=p5 lab=inp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=inn}
C {opin.sym} -400 240 0 0 {name=p7 lab=outp}
C {opin.sym} -400 280 0 0 {name=p8 lab=outn}
C {opin.sym} -400 320 0 0 {name=p9 lab=vg2}
C {opin.sym} -400 360 0 0 {name=p10 lab=cm}
C {ipin.sym} -400 400 0 0 {name=p11 lab=cmin}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {10 uA reference diode} 60 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MPR l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l5 lab=vg2}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=ib}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=vdda}
T {5 uA into the gate replica} 760 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MNR l=2u w=0.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=vg2}
C {lab_pin.sym} 1380 0 0 1 {name=l10 lab=vg2}
C {lab_pin.sym} 1420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=vss}
T {replica of an output device at 1/9 current} 1460 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPT l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 2080 0 0 1 {name=l14 lab=ib}
C {lab_pin.sym} 2120 -30 0 0 {name=l15 lab=vdda}
C {lab_pin.sym} 2120 0 0 0 {name=l16 lab=vdda}
T {5 uA for the CMFB tail bias} 2160 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 2780 0 0 1 {name=l18 lab=vbn}
C {lab_pin.sym} 2820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l20 lab=vss}
T {tail bias diode} 2860 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 0 0 0 {name=MNA l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 3480 0 0 1 {name=l22 lab=inp}
C {lab_pin.sym} 3520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 3520 0 0 0 {name=l24 lab=vss}
T {45 uA at 0.4 V overdrive lifts vg2 for the sinks' headroom} 3560 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNB2 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=outp}
C {lab_pin.sym} -20 300 0 1 {name=l26 lab=inn}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {side 2} 60 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 300 0 0 {name=MLA l=1u w=45u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 680 300 0 1 {name=l30 lab=vbl}
C {lab_pin.sym} 720 270 0 0 {name=l31 lab=vdda}
C {lab_pin.sym} 720 300 0 0 {name=l32 lab=vdda}
T {9x the CMFB diode} 760 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 300 0 0 {name=MLB l=1u w=45u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 1380 300 0 1 {name=l34 lab=vbl}
C {lab_pin.sym} 1420 270 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 1420 300 0 0 {name=l36 lab=vdda}
T {load side 2} 1460 240 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2100 300 0 0 {name=RZA w=1u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 270 0 0 {name=l37 lab=inp}
C {lab_pin.sym} 2100 330 0 0 {name=l38 lab=za}
T {about 8 kOhm, zero near 1/gm2} 2160 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2800 300 0 0 {name=CCA model=cap_cmim w=40.8u l=40.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 0 {name=l39 lab=za}
C {lab_pin.sym} 2800 330 0 0 {name=l40 lab=outn}
T {2.5 pF, GBW about 60 MHz with gm1} 2860 240 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3500 300 0 0 {name=RZB w=1u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3500 270 0 0 {name=l41 lab=inn}
C {lab_pin.sym} 3500 330 0 0 {name=l42 lab=zb}
T {nulling resistor side 2} 3560 240 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CCB model=cap_cmim w=40.8u l=40.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l43 lab=zb}
C {lab_pin.sym} 0 630 0 0 {name=l44 lab=outp}
T {Miller side 2} 60 540 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 700 600 0 0 {name=RSA w=0.5u l=360u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 570 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 700 630 0 0 {name=l46 lab=cm}
T {about 1 MOhm, light load on the output} 760 540 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1400 600 0 0 {name=RSB w=0.5u l=360u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 1400 630 0 0 {name=l48 lab=cm}
T {sense side 2} 1460 540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 600 0 0 {name=CSA model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 2100 630 0 0 {name=l50 lab=cm}
T {0.5 pF lead for the CM loop} 2160 540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=CSB model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 2800 630 0 0 {name=l52 lab=cm}
T {lead side 2} 2860 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 600 0 0 {name=MNT l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 570 0 0 {name=l53 lab=ct}
C {lab_pin.sym} 3480 600 0 1 {name=l54 lab=vbn}
C {lab_pin.sym} 3520 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 3520 600 0 0 {name=l56 lab=vss}
T {10 uA tail} 3560 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MNC1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l57 lab=cz}
C {lab_pin.sym} -20 900 0 1 {name=l58 lab=cmin}
C {lab_pin.sym} 20 930 0 0 {name=l59 lab=ct}
C {lab_pin.sym} 20 900 0 0 {name=l60 lab=vss}
T {senses the output common mode; cmin joins cm at the level above, a loop-test point} 60 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 900 0 0 {name=MNC2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l61 lab=vbl}
C {lab_pin.sym} 680 900 0 1 {name=l62 lab=vcm}
C {lab_pin.sym} 720 930 0 0 {name=l63 lab=ct}
C {lab_pin.sym} 720 900 0 0 {name=l64 lab=vss}
T {reference side feeds the load diode} 760 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 900 0 0 {name=MPZ l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l65 lab=cz}
C {lab_pin.sym} 1380 900 0 1 {name=l66 lab=cz}
C {lab_pin.sym} 1420 870 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 1420 900 0 0 {name=l68 lab=vdda}
T {balances the pair} 1460 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 900 0 0 {name=MPL l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 0 {name=l69 lab=vbl}
C {lab_pin.sym} 2080 900 0 1 {name=l70 lab=vbl}
C {lab_pin.sym} 2120 870 0 0 {name=l71 lab=vdda}
C {lab_pin.sym} 2120 900 0 0 {name=l72 lab=vdda}
T {load bias diode, 5 uA} 2160 840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 900 0 0 {name=CPA model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2800 870 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 2800 930 0 0 {name=l74 lab=vss}
T {output wiring} 2860 840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3500 900 0 0 {name=CPB model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3500 870 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 3500 930 0 0 {name=l76 lab=vss}
T {output wiring} 3560 840 0 0 0.25 0.25 {}

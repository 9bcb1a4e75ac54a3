v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rrl_int: current-input Miller integrator, 20 pF each side, PMOS-input folded cascode and CMFB; nothing of its own holds the inputs} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vcm}
C {ipin.sym} -400 160 0 0 {name=p5 lab=inp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=inn}
C {opin.sym} -400 240 0 0 {name=p7 lab=outp}
C {opin.sym} -400 280 0 0 {name=p8 lab=outn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=rst}
C {iopin.sym} -400 360 0 0 {name=p10 lab=cip}
C {iopin.sym} -400 400 0 0 {name=p11 lab=cin}
C {opin.sym} -400 440 0 0 {name=p12 lab=cmo}
C {ipin.sym} -400 480 0 0 {name=p13 lab=cmi}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MREF l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {reference diode, 5 uA from ib} 60 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MT l=4u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=ib}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=vdda}
T {pair tail 2 uA} 760 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MIP l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l9 lab=f1}
C {lab_pin.sym} 1380 0 0 1 {name=l10 lab=inp}
C {lab_pin.sym} 1420 -30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=tail}
T {pair, weak inversion, 20 uS a side, 80 um2: its offset over the sense output is an error current} 1460 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MIN l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l13 lab=f2}
C {lab_pin.sym} 2080 0 0 1 {name=l14 lab=inn}
C {lab_pin.sym} 2120 -30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 2120 0 0 0 {name=l16 lab=tail}
T {pair, matched to MIP} 2160 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MS1 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l17 lab=f1}
C {lab_pin.sym} 2780 0 0 1 {name=l18 lab=cmi}
C {lab_pin.sym} 2820 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l20 lab=vss}
T {folding sink 2 uA, gate from cmi (CMFB join), 36 um2: the larger part of the offset that sets the error current} 2860 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 0 0 0 {name=MS2 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l21 lab=f2}
C {lab_pin.sym} 3480 0 0 1 {name=l22 lab=cmi}
C {lab_pin.sym} 3520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 3520 0 0 0 {name=l24 lab=vss}
T {folding sink, matched to MS1} 3560 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNC1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=outp}
C {lab_pin.sym} -20 300 0 1 {name=l26 lab=vbnc}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=f1}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {NMOS cascode 1 uA} 60 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MNC2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 680 300 0 1 {name=l30 lab=vbnc}
C {lab_pin.sym} 720 330 0 0 {name=l31 lab=f2}
C {lab_pin.sym} 720 300 0 0 {name=l32 lab=vss}
T {NMOS cascode, matched to MNC1} 760 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 300 0 0 {name=MPC1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 1380 300 0 1 {name=l34 lab=vbpc}
C {lab_pin.sym} 1420 270 0 0 {name=l35 lab=tp1}
C {lab_pin.sym} 1420 300 0 0 {name=l36 lab=vdda}
T {PMOS cascode 1 uA} 1460 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 300 0 0 {name=MPC2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 2080 300 0 1 {name=l38 lab=vbpc}
C {lab_pin.sym} 2120 270 0 0 {name=l39 lab=tp2}
C {lab_pin.sym} 2120 300 0 0 {name=l40 lab=vdda}
T {PMOS cascode, matched to MPC1} 2160 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 300 0 0 {name=MTOP1 l=4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 0 {name=l41 lab=tp1}
C {lab_pin.sym} 2780 300 0 1 {name=l42 lab=ib}
C {lab_pin.sym} 2820 270 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 2820 300 0 0 {name=l44 lab=vdda}
T {top source 1 uA} 2860 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 300 0 0 {name=MTOP2 l=4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 330 0 0 {name=l45 lab=tp2}
C {lab_pin.sym} 3480 300 0 1 {name=l46 lab=ib}
C {lab_pin.sym} 3520 270 0 0 {name=l47 lab=vdda}
C {lab_pin.sym} 3520 300 0 0 {name=l48 lab=vdda}
T {top source, matched to MTOP1} 3560 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MB1 l=8u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l49 lab=vbnc}
C {lab_pin.sym} -20 600 0 1 {name=l50 lab=ib}
C {lab_pin.sym} 20 570 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vdda}
T {0.5 uA into the NMOS cascode bias} 60 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 600 0 0 {name=MBN l=12u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l53 lab=vbnc}
C {lab_pin.sym} 680 600 0 1 {name=l54 lab=vbnc}
C {lab_pin.sym} 720 630 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 720 600 0 0 {name=l56 lab=vss}
T {NMOS cascode bias diode, folds at about 0.35 V} 760 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MBN2 l=12u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l57 lab=vbpc}
C {lab_pin.sym} 1380 600 0 1 {name=l58 lab=vbnc}
C {lab_pin.sym} 1420 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=l60 lab=vss}
T {0.5 uA copy for the PMOS cascode bias} 1460 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 600 0 0 {name=MBP l=12u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l61 lab=vbpc}
C {lab_pin.sym} 2080 600 0 1 {name=l62 lab=vbpc}
C {lab_pin.sym} 2120 570 0 0 {name=l63 lab=vdda}
C {lab_pin.sym} 2120 600 0 0 {name=l64 lab=vdda}
T {PMOS cascode bias diode} 2160 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 600 0 0 {name=MCSA l=8u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 630 0 0 {name=l65 lab=sca}
C {lab_pin.sym} 2780 600 0 1 {name=l66 lab=ib}
C {lab_pin.sym} 2820 570 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 2820 600 0 0 {name=l68 lab=vdda}
T {CMFB source 0.5 uA} 2860 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 600 0 0 {name=MCSB l=8u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 630 0 0 {name=l69 lab=scb}
C {lab_pin.sym} 3480 600 0 1 {name=l70 lab=ib}
C {lab_pin.sym} 3520 570 0 0 {name=l71 lab=vdda}
C {lab_pin.sym} 3520 600 0 0 {name=l72 lab=vdda}
T {CMFB source 0.5 uA} 3560 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MCSC l=4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l73 lab=scc}
C {lab_pin.sym} -20 900 0 1 {name=l74 lab=ib}
C {lab_pin.sym} 20 870 0 0 {name=l75 lab=vdda}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=vdda}
T {CMFB reference side 1 uA} 60 840 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 700 900 0 0 {name=RCMP w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 870 0 0 {name=l77 lab=outp}
C {lab_pin.sym} 700 930 0 0 {name=l78 lab=cmgp}
T {8 kOhm gate lead} 760 840 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1400 900 0 0 {name=RCMN w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 870 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 1400 930 0 0 {name=l80 lab=cmgn}
T {8 kOhm gate lead, matched to RCMP} 1460 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 900 0 0 {name=MCA l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 930 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 2080 900 0 1 {name=l82 lab=cmgp}
C {lab_pin.sym} 2120 870 0 0 {name=l83 lab=sca}
C {lab_pin.sym} 2120 900 0 0 {name=l84 lab=sca}
T {CMFB sense of outp} 2160 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 900 0 0 {name=MCB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 930 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 2780 900 0 1 {name=l86 lab=cmgn}
C {lab_pin.sym} 2820 870 0 0 {name=l87 lab=scb}
C {lab_pin.sym} 2820 900 0 0 {name=l88 lab=scb}
T {CMFB sense of outn} 2860 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 900 0 0 {name=MCC l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 930 0 0 {name=l89 lab=cmo}
C {lab_pin.sym} 3480 900 0 1 {name=l90 lab=vcm}
C {lab_pin.sym} 3520 870 0 0 {name=l91 lab=scc}
C {lab_pin.sym} 3520 900 0 0 {name=l92 lab=scc}
T {CMFB reference at vcm, 1 uA} 3560 840 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=RCA w=0.5u l=124u model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l93 lab=sca}
C {lab_pin.sym} 0 1230 0 0 {name=l94 lab=scc}
T {4 MOhm: linear for +-1 V a side at 0.5 uA, CMFB crossing near 1 MHz past the wider sinks} 60 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 700 1200 0 0 {name=RCB w=0.5u l=124u model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 700 1170 0 0 {name=l95 lab=scb}
C {lab_pin.sym} 700 1230 0 0 {name=l96 lab=scc}
T {4 MOhm, matched to RCA} 760 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1200 0 0 {name=MCD l=4u w=2.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l97 lab=cmo}
C {lab_pin.sym} 1380 1200 0 1 {name=l98 lab=cmo}
C {lab_pin.sym} 1420 1230 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1420 1200 0 0 {name=l100 lab=vss}
T {CMFB diode, sinks copy it 2:1} 1460 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CCIP model=cap_cmim w=115.4u l=115.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l137 lab=inp}
C {lab_pin.sym} 0 1830 0 0 {name=l138 lab=cip}
T {C_int 20 pF, bottom plate to cip, joined to outp one level up} 60 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 700 1800 0 0 {name=CCIN model=cap_cmim w=115.4u l=115.4u m=1 spiceprefix=X}
C {lab_pin.sym} 700 1770 0 0 {name=l139 lab=inn}
C {lab_pin.sym} 700 1830 0 0 {name=l140 lab=cin}
T {C_int 20 pF, matched} 760 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1800 0 0 {name=CPP model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 2800 1770 0 0 {name=l145 lab=outp}
C {lab_pin.sym} 2800 1830 0 0 {name=l146 lab=vss}
T {bottom plate and wiring of C_int} 2860 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3500 1800 0 0 {name=CPN model=cparasitic C=150f spiceprefix=X}
C {lab_pin.sym} 3500 1770 0 0 {name=l147 lab=outn}
C {lab_pin.sym} 3500 1830 0 0 {name=l148 lab=vss}
T {bottom plate and wiring of C_int} 3560 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=MRP l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l149 lab=outp}
C {lab_pin.sym} -20 2100 0 1 {name=l150 lab=rst}
C {lab_pin.sym} 20 2130 0 0 {name=l151 lab=inp}
C {lab_pin.sym} 20 2100 0 0 {name=l152 lab=vss}
T {reset switch, tau 1 us on 20 pF} 60 2040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2100 0 0 {name=MRN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2070 0 0 {name=l153 lab=outn}
C {lab_pin.sym} 680 2100 0 1 {name=l154 lab=rst}
C {lab_pin.sym} 720 2130 0 0 {name=l155 lab=inn}
C {lab_pin.sym} 720 2100 0 0 {name=l156 lab=vss}
T {reset switch, matched} 760 2040 0 0 0.25 0.25 {}

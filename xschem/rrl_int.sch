v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rrl_int: current-input Miller integrator, 20 pF each side, PMOS-input folded cascode and CMFB; nothing of its own holds the inputs} -2400 -980 0 0 0.6 0.6 {}
T {CMFB} -1500 -780 0 0 0.4 0.4 {}
T {cascode bias} -300 -780 0 0 0.4 0.4 {}
T {input pair} 200 -780 0 0 0.4 0.4 {}
T {folded cascode} 800 -780 0 0 0.4 0.4 {}
T {integrating capacitors, reset} 1560 -780 0 0 0.4 0.4 {}
C {iopin.sym} -2400 -700 0 1 {name=p1 lab=vdda}
C {iopin.sym} -2400 640 0 1 {name=p2 lab=vss}
C {iopin.sym} -2400 -480 0 1 {name=p3 lab=ib}
C {ipin.sym} -2400 100 0 0 {name=p4 lab=vcm}
C {ipin.sym} -2400 420 0 0 {name=p5 lab=inp}
C {ipin.sym} -2400 460 0 0 {name=p6 lab=inn}
C {opin.sym} 2360 -460 0 0 {name=p7 lab=outp}
C {opin.sym} 2360 -270 0 0 {name=p8 lab=outn}
C {ipin.sym} -2400 140 0 0 {name=p9 lab=rst}
C {iopin.sym} 2360 -500 0 0 {name=p10 lab=cip}
C {iopin.sym} 2360 -230 0 0 {name=p11 lab=cin}
C {opin.sym} -2400 0 0 1 {name=p12 lab=cmo}
C {ipin.sym} -2400 180 0 0 {name=p13 lab=cmi}
N -2400 -700 2360 -700 {lab=vdda}
N -2400 640 2360 640 {lab=vss}

N -1980 -700 -1980 -590 {lab=vdda}
N -1980 -560 -1970 -560 {lab=vdda}
N -1970 -560 -1970 -600 {lab=vdda}
N -1970 -600 -1980 -600 {lab=vdda}
N -2020 -560 -2020 -480 {lab=ib}
N -1980 -530 -1980 -480 {lab=ib}
N -2400 -480 -2020 -480 {lab=ib}
N -2020 -480 -1980 -480 {lab=ib}
C {sg13g2_pr/sg13_hv_pmos.sym} -2000 -560 0 0 {name=MREF l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference diode, 5 uA from ib} -2100 -450 0 0 0.2 0.2 {}

N -1480 -700 -1480 -590 {lab=vdda}
N -1480 -560 -1470 -560 {lab=vdda}
N -1470 -560 -1470 -600 {lab=vdda}
N -1470 -600 -1480 -600 {lab=vdda}
N -1080 -700 -1080 -590 {lab=vdda}
N -1080 -560 -1070 -560 {lab=vdda}
N -1070 -560 -1070 -600 {lab=vdda}
N -1070 -600 -1080 -600 {lab=vdda}
N -720 -700 -720 -590 {lab=vdda}
N -720 -560 -730 -560 {lab=vdda}
N -730 -560 -730 -600 {lab=vdda}
N -730 -600 -720 -600 {lab=vdda}
N -1480 -530 -1480 -330 {lab=sca}
N -1080 -530 -1080 -330 {lab=scc}
N -720 -530 -720 -330 {lab=scb}
N -1480 -440 -1310 -440 {lab=sca}
N -1250 -440 -1080 -440 {lab=scc}
N -1080 -440 -930 -440 {lab=scc}
N -870 -440 -720 -440 {lab=scb}
N -1480 -300 -1470 -300 {lab=sca}
N -1470 -300 -1470 -340 {lab=sca}
N -1470 -340 -1480 -340 {lab=sca}
N -1080 -300 -1070 -300 {lab=scc}
N -1070 -300 -1070 -340 {lab=scc}
N -1070 -340 -1080 -340 {lab=scc}
N -720 -300 -730 -300 {lab=scb}
N -730 -300 -730 -340 {lab=scb}
N -730 -340 -720 -340 {lab=scb}
N -1600 -390 -1600 -420 {lab=outp}
N -1600 -330 -1600 -300 {lab=cmgp}
N -1600 -300 -1520 -300 {lab=cmgp}
N -620 -470 -620 -500 {lab=outn}
N -620 -410 -620 -300 {lab=cmgn}
N -620 -300 -680 -300 {lab=cmgn}
N -1480 -270 -1480 340 {lab=vss}
N -720 -270 -720 340 {lab=vss}
N -1080 -270 -1080 70 {lab=cmo}
N -1120 100 -1120 40 {lab=cmo}
N -1120 40 -1080 40 {lab=cmo}
N -1080 100 -1070 100 {lab=vss}
N -1070 100 -1070 140 {lab=vss}
N -1070 140 -1080 140 {lab=vss}
N -1080 130 -1080 340 {lab=vss}
N -2400 0 -1080 0 {lab=cmo}
N -1480 340 -80 340 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -1500 -560 0 0 {name=MCSA l=8u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1520 -560 0 0 {name=l1 lab=ib}
T {CMFB source 0.5 uA} -1470 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -560 0 0 {name=MCSC l=4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1120 -560 0 0 {name=l2 lab=ib}
T {CMFB reference side 1 uA} -1070 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -560 0 1 {name=MCSB l=8u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -560 0 1 {name=l3 lab=ib}
T {CMFB source 0.5 uA} -710 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -1280 -440 3 1 {name=RCA w=0.5u l=124u model=rhigh body=vss spiceprefix=X b=9 m=1}
T {4 MOhm: linear for +-1 V a side
at 0.5 uA, CMFB crossing near
1 MHz past the wider sinks} -1460 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -900 -440 1 0 {name=RCB w=0.5u l=124u model=rhigh body=vss spiceprefix=X b=9 m=1}
T {4 MOhm, matched to RCA} -1060 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1600 -360 0 1 {name=RCMP w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1600 -420 0 0 {name=l4 lab=outp}
T {8 kOhm gate lead} -1700 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1500 -300 0 0 {name=MCA l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {CMFB sense of outp} -1470 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -300 0 0 {name=MCC l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1120 -300 0 0 {name=l5 lab=vcm}
T {CMFB reference
at vcm, 1 uA} -1070 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -300 0 1 {name=MCB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {CMFB sense of outn} -700 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -620 -440 0 0 {name=RCMN w=0.5u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -620 -500 0 1 {name=l6 lab=outn}
T {8 kOhm gate lead, matched to RCMP} -600 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 100 0 0 {name=MCD l=4u w=2.1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {CMFB diode, sinks
copy it 2:1} -1200 160 0 0 0.2 0.2 {}
C {lab_wire.sym} -1400 -440 0 0 {name=l7 sig_type=std_logic lab=sca}
C {lab_wire.sym} -1160 -440 0 0 {name=l8 sig_type=std_logic lab=scc}
C {lab_wire.sym} -800 -440 0 0 {name=l9 sig_type=std_logic lab=scb}
C {lab_wire.sym} -1560 -300 0 0 {name=l10 sig_type=std_logic lab=cmgp}
C {lab_wire.sym} -650 -300 0 0 {name=l11 sig_type=std_logic lab=cmgn}
C {lab_wire.sym} -1800 0 0 0 {name=l12 sig_type=std_logic lab=cmo}

N -280 -700 -280 -590 {lab=vdda}
N -280 -560 -270 -560 {lab=vdda}
N -270 -560 -270 -600 {lab=vdda}
N -270 -600 -280 -600 {lab=vdda}
N -280 -530 -280 70 {lab=vbnc}
N -320 100 -320 40 {lab=vbnc}
N -320 40 -280 40 {lab=vbnc}
N -280 100 -270 100 {lab=vss}
N -270 100 -270 140 {lab=vss}
N -270 140 -280 140 {lab=vss}
N -280 130 -280 340 {lab=vss}
N -80 -700 -80 -590 {lab=vdda}
N -80 -560 -70 -560 {lab=vdda}
N -70 -560 -70 -600 {lab=vdda}
N -70 -600 -80 -600 {lab=vdda}
N -120 -560 -120 -500 {lab=vbpc}
N -120 -500 -80 -500 {lab=vbpc}
N -80 -530 -80 70 {lab=vbpc}
N -280 0 -160 0 {lab=vbnc}
N -160 0 -160 100 {lab=vbnc}
N -160 100 -120 100 {lab=vbnc}
N -80 100 -70 100 {lab=vss}
N -70 100 -70 140 {lab=vss}
N -70 140 -80 140 {lab=vss}
N -80 130 -80 640 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -560 0 0 {name=MB1 l=8u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -560 0 0 {name=l13 lab=ib}
T {0.5 uA into the
NMOS cascode bias} -270 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 100 0 0 {name=MBN l=12u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS cascode bias diode,
folds at about 0.35 V} -340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -560 0 0 {name=MBP l=12u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {PMOS cascode bias diode} -70 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 100 0 0 {name=MBN2 l=12u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {0.5 uA copy for the
PMOS cascode bias} -60 180 0 0 0.2 0.2 {}
C {lab_wire.sym} -220 0 0 0 {name=l14 sig_type=std_logic lab=vbnc}
C {lab_wire.sym} -80 -200 0 0 {name=l15 sig_type=std_logic lab=vbpc}

N 350 -700 350 -590 {lab=vdda}
N 350 -560 360 -560 {lab=vdda}
N 360 -560 360 -600 {lab=vdda}
N 360 -600 350 -600 {lab=vdda}
N 350 -530 350 -440 {lab=tail}
N 220 -440 480 -440 {lab=tail}
N 220 -440 220 -390 {lab=tail}
N 480 -440 480 -390 {lab=tail}
N 220 -360 230 -360 {lab=tail}
N 230 -360 230 -400 {lab=tail}
N 230 -400 220 -400 {lab=tail}
N 480 -360 470 -360 {lab=tail}
N 470 -360 470 -400 {lab=tail}
N 470 -400 480 -400 {lab=tail}
N -2400 460 100 460 {lab=inn}
N 100 460 100 -360 {lab=inn}
N 100 -360 180 -360 {lab=inn}
N -2400 420 60 420 {lab=inp}
N 60 420 60 -480 {lab=inp}
N 60 -480 560 -480 {lab=inp}
N 560 -480 560 -360 {lab=inp}
N 560 -360 520 -360 {lab=inp}
N 220 -330 220 540 {lab=f2}
N 220 540 1060 540 {lab=f2}
N 1060 540 1060 -60 {lab=f2}
N 1060 -60 1280 -60 {lab=f2}
N 480 -330 480 -100 {lab=f1}
N 480 -100 820 -100 {lab=f1}
C {sg13g2_pr/sg13_hv_pmos.sym} 330 -560 0 0 {name=MT l=4u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 310 -560 0 0 {name=l16 lab=ib}
T {pair tail 2 uA} 370 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -360 0 0 {name=MIN l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pair, matched to MIP} 240 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -360 0 1 {name=MIP l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pair, weak inversion, 20 uS a side, 80 um2:
its offset over the sense output
is an error current} 500 -300 0 0 0.2 0.2 {}
C {lab_wire.sym} 420 -440 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_wire.sym} 600 540 0 0 {name=l18 sig_type=std_logic lab=f2}
C {lab_wire.sym} 650 -100 0 0 {name=l19 sig_type=std_logic lab=f1}

N 820 -700 820 -590 {lab=vdda}
N 820 -560 830 -560 {lab=vdda}
N 830 -560 830 -600 {lab=vdda}
N 830 -600 820 -600 {lab=vdda}
N 820 -530 820 -390 {lab=tp1}
N 820 -330 820 -210 {lab=outp}
N 820 -150 820 70 {lab=f1}
N 820 100 830 100 {lab=vss}
N 830 100 830 140 {lab=vss}
N 830 140 820 140 {lab=vss}
N 820 130 820 640 {lab=vss}
N 820 -270 980 -270 {lab=outp}
N 980 -270 980 -460 {lab=outp}
N 980 -460 2360 -460 {lab=outp}
N 820 -360 830 -360 {lab=vdda}
N 830 -360 830 -320 {lab=vdda}
N 830 -320 900 -320 {lab=vdda}
N 820 -180 830 -180 {lab=vss}
N 830 -180 830 -140 {lab=vss}
N 830 -140 900 -140 {lab=vss}
N 1280 -700 1280 -590 {lab=vdda}
N 1280 -560 1270 -560 {lab=vdda}
N 1270 -560 1270 -600 {lab=vdda}
N 1270 -600 1280 -600 {lab=vdda}
N 1280 -530 1280 -390 {lab=tp2}
N 1280 -330 1280 -210 {lab=outn}
N 1280 -270 2360 -270 {lab=outn}
N 1280 -360 1270 -360 {lab=vdda}
N 1270 -360 1270 -320 {lab=vdda}
N 1270 -320 1200 -320 {lab=vdda}
N 1280 -180 1270 -180 {lab=vss}
N 1270 -180 1270 -140 {lab=vss}
N 1270 -140 1200 -140 {lab=vss}
N 1280 -150 1280 70 {lab=f2}
N 1280 100 1270 100 {lab=vss}
N 1270 100 1270 140 {lab=vss}
N 1270 140 1280 140 {lab=vss}
N 1280 130 1280 640 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -560 0 0 {name=MTOP1 l=4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -560 0 0 {name=l20 lab=ib}
T {top source 1 uA} 830 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -360 0 0 {name=MPC1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -360 0 0 {name=l21 lab=vbpc}
C {lab_pin.sym} 900 -320 0 1 {name=l22 lab=vdda}
T {PMOS cascode 1 uA} 1000 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -180 0 0 {name=MNC1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -180 0 0 {name=l23 lab=vbnc}
C {lab_pin.sym} 900 -140 0 1 {name=l24 lab=vss}
T {NMOS cascode 1 uA} 1000 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 100 0 0 {name=MS1 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l25 lab=cmi}
T {folding sink 2 uA, gate from cmi
(CMFB join), 36 um2: the larger part
of the offset that sets the error current} 500 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -560 0 1 {name=MTOP2 l=4u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -560 0 1 {name=l26 lab=ib}
T {top source, matched to MTOP1} 1290 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -360 0 1 {name=MPC2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -360 0 1 {name=l27 lab=vbpc}
C {lab_pin.sym} 1200 -320 0 0 {name=l28 lab=vdda}
T {PMOS cascode, matched to MPC1} 1070 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -180 0 1 {name=MNC2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=l29 lab=vbnc}
C {lab_pin.sym} 1200 -140 0 0 {name=l30 lab=vss}
T {NMOS cascode, matched to MNC1} 1070 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 1 {name=MS2 l=6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 100 0 1 {name=l31 lab=cmi}
T {folding sink, matched to MS1} 1080 180 0 0 0.2 0.2 {}
C {lab_wire.sym} 820 -480 0 0 {name=l32 sig_type=std_logic lab=tp1}
C {lab_wire.sym} 1280 -500 0 0 {name=l33 sig_type=std_logic lab=tp2}

N 1640 -510 1640 -460 {lab=outp}
N 1640 -570 1640 -620 {lab=inp}
N 1640 -620 1920 -620 {lab=inp}
N 1920 -620 1920 -590 {lab=inp}
N 1920 -530 1920 -500 {lab=cip}
N 1920 -500 2360 -500 {lab=cip}
N 1640 -540 1650 -540 {lab=vss}
N 1650 -540 1650 -580 {lab=vss}
N 1650 -580 1720 -580 {lab=vss}
N 1640 -220 1640 -270 {lab=outn}
N 1640 -160 1640 -110 {lab=inn}
N 1640 -110 1920 -110 {lab=inn}
N 1920 -110 1920 -140 {lab=inn}
N 1920 -200 1920 -230 {lab=cin}
N 1920 -230 2360 -230 {lab=cin}
N 1640 -190 1650 -190 {lab=vss}
N 1650 -190 1650 -150 {lab=vss}
N 1650 -150 1720 -150 {lab=vss}
N 1360 -430 1360 -460 {lab=outp}
N 1360 -370 1360 640 {lab=vss}
N 1440 -230 1440 -270 {lab=outn}
N 1440 -170 1440 640 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -540 2 1 {name=MRP l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -540 0 0 {name=l34 lab=rst}
C {lab_pin.sym} 1720 -580 0 1 {name=l35 lab=vss}
T {reset switch, tau 1 us on 20 pF} 1580 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 -560 0 1 {name=CCIP model=cap_cmim w=115.4u l=115.4u m=1 spiceprefix=X}
T {C_int 20 pF, bottom plate to cip,
joined to outp one level up} 1940 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 -190 0 0 {name=MRN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1600 -190 0 0 {name=l36 lab=rst}
C {lab_pin.sym} 1720 -150 0 1 {name=l37 lab=vss}
T {reset switch, matched} 1580 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 -170 2 0 {name=CCIN model=cap_cmim w=115.4u l=115.4u m=1 spiceprefix=X}
T {C_int 20 pF, matched} 1940 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 -400 0 0 {name=CPP model=cparasitic C=150f spiceprefix=X}
T {bottom plate and
wiring of C_int} 1370 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 -200 0 0 {name=CPN model=cparasitic C=150f spiceprefix=X}
T {bottom plate and
wiring of C_int} 1450 -20 0 0 0.2 0.2 {}
C {lab_wire.sym} 1780 -620 0 0 {name=l38 sig_type=std_logic lab=inp}
C {lab_wire.sym} 1780 -110 0 0 {name=l39 sig_type=std_logic lab=inn}

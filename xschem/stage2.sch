v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage2: Miller-compensated common-source output stage with CMFB} -2600 -680 0 0 0.6 0.6 {}
T {bias} -2600 -580 0 0 0.4 0.4 {}
T {CMFB amplifier} -1500 -580 0 0 0.4 0.4 {}
T {output stage, side 1 left, side 2 right} -600 -580 0 0 0.4 0.4 {}
C {iopin.sym} -2600 -500 0 1 {name=p1 lab=vdda}
C {iopin.sym} -2600 460 0 1 {name=p2 lab=vss}
C {iopin.sym} -2600 -300 0 1 {name=p3 lab=ib}
C {ipin.sym} -2600 -40 0 0 {name=p4 lab=vcm}
C {ipin.sym} -2600 200 0 0 {name=p5 lab=inp}
C {ipin.sym} 2000 200 0 1 {name=p6 lab=inn}
C {opin.sym} 2000 -100 0 0 {name=p7 lab=outp}
C {opin.sym} -2600 -100 0 1 {name=p8 lab=outn}
C {opin.sym} 2000 280 0 0 {name=p9 lab=vg2}
C {opin.sym} 2000 -150 0 0 {name=p10 lab=cm}
C {ipin.sym} -2600 -220 0 0 {name=p11 lab=cmin}
N -2600 -500 2000 -500 {lab=vdda}
N -2600 460 2000 460 {lab=vss}

N -2600 -300 -1880 -300 {lab=ib}
N -2280 -500 -2280 -430 {lab=vdda}
N -2280 -400 -2280 -430 {lab=vdda}
N -2360 -400 -2320 -400 {lab=ib}
N -2360 -400 -2360 -300 {lab=ib}
N -2280 -370 -2280 -300 {lab=ib}
C {sg13g2_pr/sg13_hv_pmos.sym} -2300 -400 0 0 {name=MPB l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA reference diode} -2260 -480 0 0 0.25 0.25 {}
N -2040 -500 -2040 -430 {lab=vdda}
N -2040 -400 -2040 -430 {lab=vdda}
N -2120 -400 -2080 -400 {lab=ib}
N -2120 -400 -2120 -300 {lab=ib}
N -2040 -370 -2040 -340 {lab=vg2}
C {sg13g2_pr/sg13_hv_pmos.sym} -2060 -400 0 0 {name=MPR l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -2040 -340 0 1 {name=l1 sig_type=std_logic lab=vg2}
T {5 uA into the
gate replica} -2020 -480 0 0 0.25 0.25 {}
N -1800 -500 -1800 -430 {lab=vdda}
N -1800 -400 -1800 -430 {lab=vdda}
N -1880 -400 -1840 -400 {lab=ib}
N -1880 -400 -1880 -300 {lab=ib}
N -1800 -370 -1800 -340 {lab=vbn}
C {sg13g2_pr/sg13_hv_pmos.sym} -1820 -400 0 0 {name=MPT l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1800 -340 0 1 {name=l2 sig_type=std_logic lab=vbn}
T {5 uA for the
CMFB tail bias} -1780 -480 0 0 0.25 0.25 {}

N -2000 320 -2000 260 {lab=vbn}
N -1960 350 -1740 350 {lab=vbn}
N -1920 350 -1920 290 {lab=vbn}
N -1920 290 -2000 290 {lab=vbn}
N -2000 350 -2000 380 {lab=vss}
N -2000 380 -2000 460 {lab=vss}
N -1700 320 -1700 260 {lab=ct}
N -1700 350 -1700 380 {lab=vss}
N -1700 380 -1700 460 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -1980 350 0 1 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -2000 260 0 0 {name=l3 sig_type=std_logic lab=vbn}
T {tail bias diode} -2160 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1720 350 0 0 {name=MNT l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1700 260 0 1 {name=l4 sig_type=std_logic lab=ct}
T {10 uA tail} -1660 400 0 0 0.25 0.25 {}

N -1380 -500 -1380 -430 {lab=vdda}
N -1380 -400 -1380 -430 {lab=vdda}
N -1420 -400 -1440 -400 {lab=cz}
N -1440 -400 -1440 -320 {lab=cz}
N -1440 -320 -1380 -320 {lab=cz}
N -1380 -370 -1380 -250 {lab=cz}
N -1120 -500 -1120 -430 {lab=vdda}
N -1120 -400 -1120 -430 {lab=vdda}
N -1080 -400 -1060 -400 {lab=vbl}
N -1060 -400 -1060 -320 {lab=vbl}
N -1060 -320 -1120 -320 {lab=vbl}
N -1120 -370 -1120 -250 {lab=vbl}
N -1060 -320 -1000 -320 {lab=vbl}
N -2600 -220 -1420 -220 {lab=cmin}
N -1380 -190 -1380 -160 {lab=ct}
N -1120 -190 -1120 -160 {lab=ct}
N -1380 -160 -1120 -160 {lab=ct}
N -1380 -220 -1320 -220 {lab=vss}
N -1120 -220 -1180 -220 {lab=vss}
N -1080 -220 -1060 -220 {lab=vcm}
C {sg13g2_pr/sg13_hv_pmos.sym} -1400 -400 0 0 {name=MPZ l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {balances the pair} -1360 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -400 0 1 {name=MPL l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1000 -320 0 1 {name=l5 sig_type=std_logic lab=vbl}
T {load bias diode, 5 uA} -1080 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1400 -220 0 0 {name=MNC1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1320 -220 0 1 {name=l6 sig_type=std_logic lab=vss}
T {senses the output common mode;
cmin joins cm at the level above,
a loop-test point} -1460 -300 0 1 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 -220 0 1 {name=MNC2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -220 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1060 -220 0 1 {name=l8 sig_type=std_logic lab=vcm}
T {reference side feeds the load diode} -1380 -140 0 0 0.25 0.25 {}
C {lab_wire.sym} -1320 -160 0 0 {name=l9 sig_type=std_logic lab=ct}
C {lab_wire.sym} -1380 -290 0 0 {name=l10 sig_type=std_logic lab=cz}

N -800 -500 -800 -430 {lab=vdda}
N -800 -400 -800 -430 {lab=vdda}
N -760 -400 760 -400 {lab=vbl}
N 800 -500 800 -430 {lab=vdda}
N 800 -400 800 -430 {lab=vdda}
N -800 -370 -800 170 {lab=outn}
N 800 -370 800 170 {lab=outp}
C {sg13g2_pr/sg13_hv_pmos.sym} -780 -400 0 1 {name=MLA l=1u w=45u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
T {9x the CMFB diode} -740 -470 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -400 0 0 {name=MLB l=1u w=45u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load side 2} 620 -470 0 0 0.25 0.25 {}
C {lab_wire.sym} 0 -400 0 0 {name=l11 sig_type=std_logic lab=vbl}

N -2600 200 -840 200 {lab=inp}
N -800 200 -800 230 {lab=vss}
N -800 230 -800 460 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -820 200 0 0 {name=MNA l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {45 uA at 0.4 V overdrive
lifts vg2 for the sinks'
headroom} -780 260 0 0 0.25 0.25 {}
N 2000 200 840 200 {lab=inn}
N 800 200 800 230 {lab=vss}
N 800 230 800 460 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 200 0 1 {name=MNB2 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {side 2} 700 260 0 0 0.25 0.25 {}

N -940 200 -940 140 {lab=inp}
N -940 80 -940 40 {lab=za}
N -940 -20 -940 -100 {lab=outn}
N -2600 -100 -800 -100 {lab=outn}
C {sg13g2_pr/rppd.sym} -940 110 2 0 {name=RZA w=1u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 8 kOhm,
zero near 1/gm2} -1060 140 0 1 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} -940 10 2 1 {name=CCA model=cap_cmim w=40.8u l=40.8u m=1 spiceprefix=X}
T {2.5 pF, GBW about
60 MHz with gm1} -980 -80 0 1 0.25 0.25 {}
C {lab_wire.sym} -940 60 0 0 {name=l12 sig_type=std_logic lab=za}
N 940 200 940 140 {lab=inn}
N 940 80 940 40 {lab=zb}
N 940 -20 940 -100 {lab=outp}
N 800 -100 2000 -100 {lab=outp}
C {sg13g2_pr/rppd.sym} 940 110 2 1 {name=RZB w=1u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
T {nulling resistor side 2} 1060 140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 940 10 2 0 {name=CCB model=cap_cmim w=40.8u l=40.8u m=1 spiceprefix=X}
T {Miller side 2} 1200 -60 0 0 0.25 0.25 {}
C {lab_wire.sym} 940 60 0 0 {name=l13 sig_type=std_logic lab=zb}

N -800 -250 160 -250 {lab=outn}
N 0 -250 0 -230 {lab=outn}
N 0 -170 0 -130 {lab=cm}
N 0 -70 0 -50 {lab=outp}
N 160 -250 160 -230 {lab=outn}
N 160 -170 160 -130 {lab=cm}
N 160 -70 160 -50 {lab=outp}
N 0 -50 800 -50 {lab=outp}
N 0 -150 160 -150 {lab=cm}
N 160 -150 2000 -150 {lab=cm}
C {sg13g2_pr/rhigh.sym} 0 -200 0 1 {name=RSB w=0.5u l=360u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {sense side 2} -760 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 -100 2 0 {name=RSA w=0.5u l=360u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {about 1 MOhm, light
load on the output} -760 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 160 -200 0 1 {name=CSB model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {lead side 2} 520 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 160 -100 2 0 {name=CSA model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF lead for
the CM loop} 520 -130 0 0 0.25 0.25 {}

N -800 100 -560 100 {lab=outn}
N -560 100 -560 270 {lab=outn}
N -560 330 -560 460 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} -560 300 0 0 {name=CPB model=cparasitic C=30f spiceprefix=X}
T {output wiring} -540 340 0 0 0.25 0.25 {}
N 800 100 560 100 {lab=outp}
N 560 100 560 270 {lab=outp}
N 560 330 560 460 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 300 0 1 {name=CPA model=cparasitic C=30f spiceprefix=X}
T {output wiring} 440 340 0 0 0.25 0.25 {}

N 1440 350 1460 350 {lab=vg2}
N 1440 350 1440 290 {lab=vg2}
N 1440 290 1500 290 {lab=vg2}
N 1500 320 1500 280 {lab=vg2}
N 1500 280 2000 280 {lab=vg2}
N 1500 350 1500 380 {lab=vss}
N 1500 380 1500 460 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 350 0 0 {name=MNR l=2u w=0.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {replica of an output device
at 1/9 current} 1560 330 0 0 0.25 0.25 {}

v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage1: capacitively coupled chopper first stage, PMOS-input folded cascode, both feedback transconductors} -2200 -1060 0 0 0.6 0.6 {}
T {input network, side 1} -1900 -860 0 0 0.4 0.4 {}
T {input network, side 2} -1900 820 0 0 0.4 0.4 {}
T {input pair} -640 -340 0 0 0.4 0.4 {}
T {in-phase feedback transconductor} 60 -1000 0 0 0.4 0.4 {}
T {quadrature feedback transconductor, c2 chopper} 860 -1000 0 0 0.4 0.4 {}
T {folded cascode, demodulators} 1780 -1000 0 0 0.4 0.4 {}
T {CMFB} 2600 -1000 0 0 0.4 0.4 {}
T {bias} 60 160 0 0 0.4 0.4 {}
C {iopin.sym} -2000 -900 0 0 {name=p1 lab=vdda}
C {iopin.sym} -2000 1000 0 0 {name=p2 lab=vss}
C {iopin.sym} -140 -760 0 0 {name=p3 lab=ib}
C {ipin.sym} -2200 -380 0 0 {name=p4 lab=vcm}
C {iopin.sym} -1900 -530 0 1 {name=p5 lab=inp}
C {iopin.sym} -1900 530 0 1 {name=p6 lab=inn}
C {ipin.sym} -2200 -340 0 0 {name=p7 lab=outp}
C {ipin.sym} -2200 -300 0 0 {name=p8 lab=outn}
C {opin.sym} 3450 -300 0 0 {name=p9 lab=o1p}
C {opin.sym} 3450 -260 0 0 {name=p10 lab=o1n}
C {ipin.sym} -2200 -260 0 0 {name=p11 lab=vg2}
C {iopin.sym} 1840 200 0 1 {name=p12 lab=ifip}
C {iopin.sym} 2360 200 0 0 {name=p13 lab=ifin}
C {ipin.sym} -2200 -220 0 0 {name=p14 lab=gip}
C {ipin.sym} -2200 -180 0 0 {name=p15 lab=gin}
C {ipin.sym} -2200 -140 0 0 {name=p16 lab=gqp}
C {ipin.sym} -2200 -100 0 0 {name=p17 lab=gqn}
C {iopin.sym} 40 -760 0 1 {name=p18 lab=ib_gm_i}
C {iopin.sym} 840 -760 0 1 {name=p19 lab=ib_gm_q}
C {ipin.sym} -2200 -60 0 0 {name=p20 lab=c}
C {ipin.sym} -2200 -20 0 0 {name=p21 lab=cn}
C {ipin.sym} -2200 20 0 0 {name=p22 lab=c2}
C {ipin.sym} -2200 60 0 0 {name=p23 lab=c2n}
C {ipin.sym} -2200 100 0 0 {name=p24 lab=fa}
C {ipin.sym} -2200 140 0 0 {name=p25 lab=fan}
C {ipin.sym} -2200 180 0 0 {name=p26 lab=fb}
C {ipin.sym} -2200 220 0 0 {name=p27 lab=fbn}
C {ipin.sym} -2200 260 0 0 {name=p28 lab=en}
C {ipin.sym} -2200 300 0 0 {name=p29 lab=enn}
C {ipin.sym} -2200 340 0 0 {name=p30 lab=tie}
C {opin.sym} 3450 0 0 0 {name=p31 lab=cmo}
C {ipin.sym} -2200 380 0 0 {name=p32 lab=cmi}
N -2000 -900 3400 -900 {lab=vdda}
N -2000 1000 3400 1000 {lab=vss}

N -1900 -530 -1400 -530 {lab=inp}
N -1800 -470 -720 -470 {lab=g1}
N -720 -470 -720 -200 {lab=g1}
N -720 -200 -660 -200 {lab=g1}
N -1320 -555 -1320 -470 {lab=g1}
N -1320 -615 -1320 -700 {lab=k1}
N -1320 -700 -560 -700 {lab=k1}
N -1220 -640 -1220 -530 {lab=r1}
N -1260 -670 -1260 -500 {lab=r1}
N -1260 -585 -1220 -585 {lab=r1}
C {sg13g2_pr/cap_cmim.sym} -1800 -500 0 0 {name=CIN1A model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1720 -500 0 0 {name=CIN1B model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1640 -500 0 0 {name=CIN1C model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1560 -500 0 0 {name=CIN1D model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1480 -500 0 0 {name=CIN1E model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1400 -500 0 0 {name=CIN1F model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
T {Cin 40 pF as six 6.67 pF units, 75 um model limit} -1820 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1320 -585 0 0 {name=CFB1 model=cap_cmim w=5.15u l=5.15u m=1 spiceprefix=X}
T {Cfb 40 fF for Cin/Cfb = 1000, below the 7 um characterised size} -1420 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1240 -670 0 0 {name=MR1B l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1220 -670 0 0 {name=l1 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} -1240 -500 2 1 {name=MR1A l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1220 -500 0 0 {name=l2 lab=vdda}
T {pseudo-resistor across Cfb, wells at vdda, back-to-back halves} -1300 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1160 -670 0 0 {name=MT3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -670 0 1 {name=l3 lab=tie}
C {lab_pin.sym} -1140 -640 0 0 {name=l4 lab=vcm}
C {lab_pin.sym} -1140 -670 0 0 {name=l5 lab=vss}
T {empties Cfb while settling} -1180 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1160 -440 0 0 {name=MT1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 -440 0 1 {name=l6 lab=tie}
C {lab_pin.sym} -1140 -410 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} -1140 -440 0 0 {name=l8 lab=vss}
T {tie, charges 46 pF in well under a period} -1180 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 -730 0 0 {name=MFA1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -760 0 0 {name=l10 lab=outn}
C {lab_pin.sym} -1020 -730 0 1 {name=l11 lab=fa}
C {lab_pin.sym} -980 -730 0 0 {name=l12 lab=vss}
T {small: drives only Cfb} -1020 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -860 -730 2 1 {name=MFA1P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -840 -760 0 0 {name=l13 lab=outn}
C {lab_pin.sym} -880 -730 0 1 {name=l14 lab=fan}
C {lab_pin.sym} -840 -730 0 0 {name=l15 lab=vdda}
T {pairs the NMOS for the upper swing} -880 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -720 -730 0 0 {name=MFB1N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -700 -760 0 0 {name=l16 lab=outp}
C {lab_pin.sym} -740 -730 0 1 {name=l17 lab=fb}
C {lab_pin.sym} -700 -730 0 0 {name=l18 lab=vss}
T {crossed half} -740 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 -730 2 1 {name=MFB1P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -560 -760 0 0 {name=l19 lab=outp}
C {lab_pin.sym} -600 -730 0 1 {name=l20 lab=fbn}
C {lab_pin.sym} -560 -730 0 0 {name=l21 lab=vdda}
T {crossed half} -600 -800 0 0 0.2 0.2 {}

N -1900 530 -1400 530 {lab=inn}
N -1800 470 -1000 470 {lab=g2}
N -1000 470 -720 470 {lab=g2}
N -1320 555 -1320 470 {lab=g2}
N -1320 615 -1320 700 {lab=k2}
N -1320 700 -560 700 {lab=k2}
N -1220 640 -1220 530 {lab=r2}
N -1260 670 -1260 500 {lab=r2}
N -1260 585 -1220 585 {lab=r2}
C {lab_pin.sym} -720 470 0 0 {name=l22 lab=g2}
C {sg13g2_pr/cap_cmim.sym} -1800 500 2 1 {name=CIN2A model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1720 500 2 1 {name=CIN2B model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1640 500 2 1 {name=CIN2C model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1560 500 2 1 {name=CIN2D model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1480 500 2 1 {name=CIN2E model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1400 500 2 1 {name=CIN2F model=cap_cmim w=66.6u l=66.6u m=1 spiceprefix=X}
T {Cin 40 pF as six 6.67 pF units} -1820 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1320 585 2 1 {name=CFB2 model=cap_cmim w=5.15u l=5.15u m=1 spiceprefix=X}
T {Cfb 40 fF} -1420 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1240 670 2 1 {name=MR2B l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1220 670 0 0 {name=l23 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} -1240 500 0 0 {name=MR2A l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1220 500 0 0 {name=l24 lab=vdda}
T {pseudo-resistor, back-to-back halves} -1300 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1160 670 2 1 {name=MT4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 670 0 1 {name=l25 lab=tie}
C {lab_pin.sym} -1140 640 0 0 {name=l26 lab=vcm}
C {lab_pin.sym} -1140 670 0 0 {name=l27 lab=vss}
T {tie} -1180 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1160 440 2 1 {name=MT2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 440 0 1 {name=l28 lab=tie}
C {lab_pin.sym} -1140 410 0 0 {name=l29 lab=vcm}
C {lab_pin.sym} -1140 440 0 0 {name=l30 lab=vss}
T {tie} -1180 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1000 730 2 1 {name=MFA2N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -980 760 0 0 {name=l32 lab=outp}
C {lab_pin.sym} -1020 730 0 1 {name=l33 lab=fa}
C {lab_pin.sym} -980 730 0 0 {name=l34 lab=vss}
T {straight half} -1020 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -860 730 0 0 {name=MFA2P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -840 760 0 0 {name=l35 lab=outp}
C {lab_pin.sym} -880 730 0 1 {name=l36 lab=fan}
C {lab_pin.sym} -840 730 0 0 {name=l37 lab=vdda}
T {straight half} -880 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -720 730 2 1 {name=MFB2N l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -700 760 0 0 {name=l38 lab=outn}
C {lab_pin.sym} -740 730 0 1 {name=l39 lab=fb}
C {lab_pin.sym} -700 730 0 0 {name=l40 lab=vss}
T {crossed half} -740 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 730 0 0 {name=MFB2P l=0.45u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -560 760 0 0 {name=l41 lab=outn}
C {lab_pin.sym} -600 730 0 1 {name=l42 lab=fbn}
C {lab_pin.sym} -560 730 0 0 {name=l43 lab=vdda}
T {crossed half} -600 790 0 0 0.2 0.2 {}

N -360 -900 -360 -810 {lab=vdda}
N -360 -750 -360 -260 {lab=ts}
N -620 -260 -100 -260 {lab=ts}
N -620 -260 -620 -230 {lab=ts}
N -480 -260 -480 -230 {lab=ts}
N -240 -260 -240 -230 {lab=ts}
N -100 -260 -100 -230 {lab=ts}
N -620 -170 -620 -60 {lab=ifip}
N -480 -170 -480 -60 {lab=ifip}
N -620 -60 1900 -60 {lab=ifip}
N -240 -170 -240 -120 {lab=ifin}
N -100 -170 -100 -120 {lab=ifin}
N -240 -120 2300 -120 {lab=ifin}
N -220 -900 -220 -850 {lab=vdda}
N -220 -790 -220 -760 {lab=ib}
N -180 -820 -180 -760 {lab=ib}
N -220 -760 -140 -760 {lab=ib}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -780 0 0 {name=MPT l=2u w=200u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -400 -780 0 1 {name=l44 lab=ib}
C {lab_pin.sym} -360 -780 0 0 {name=l45 lab=vdda}
T {tail 100 uA, 10x the reference} -500 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -820 0 1 {name=MPB l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -220 -820 0 1 {name=l46 lab=vdda}
T {10 uA reference diode} -200 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -640 -200 0 0 {name=MP1A l=2u w=500u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -620 -200 0 0 {name=l47 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -200 0 0 {name=MP1B l=2u w=500u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -200 0 1 {name=l48 lab=g1}
C {lab_pin.sym} -480 -200 0 0 {name=l49 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -200 0 1 {name=MP2B l=2u w=500u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -200 -200 0 0 {name=l50 lab=g2}
C {lab_pin.sym} -240 -200 0 1 {name=l51 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} -80 -200 0 1 {name=MP2A l=2u w=500u ng=50 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -60 -200 0 0 {name=l52 lab=g2}
C {lab_pin.sym} -100 -200 0 1 {name=l53 lab=vdda}
T {2000 um2 a side for 1/f, 4.2 pF gate under Cin/8; two units a side} -660 -30 0 0 0.2 0.2 {}

N 120 -900 120 -850 {lab=vdda}
N 120 -790 120 -760 {lab=ib_gm_i}
N 80 -820 80 -760 {lab=ib_gm_i}
N 40 -760 120 -760 {lab=ib_gm_i}
N 320 -900 320 -850 {lab=vdda}
N 600 -900 600 -850 {lab=vdda}
N 320 -790 320 -650 {lab=sai}
N 320 -700 430 -700 {lab=sai}
N 490 -700 600 -700 {lab=sbi}
N 600 -790 600 -650 {lab=sbi}
N 320 -620 350 -620 {lab=sai}
N 350 -620 350 -670 {lab=sai}
N 350 -670 320 -670 {lab=sai}
N 600 -620 570 -620 {lab=sbi}
N 570 -620 570 -670 {lab=sbi}
N 570 -670 600 -670 {lab=sbi}
N 320 -590 320 -540 {lab=dai}
N 220 -540 420 -540 {lab=dai}
N 220 -540 220 -510 {lab=dai}
N 420 -540 420 -510 {lab=dai}
N 600 -590 600 -540 {lab=dbi}
N 500 -540 700 -540 {lab=dbi}
N 500 -540 500 -510 {lab=dbi}
N 700 -540 700 -510 {lab=dbi}
N 420 -450 420 -420 {lab=dump}
N 500 -450 500 -420 {lab=dump}
N 420 -420 500 -420 {lab=dump}
N 220 -450 220 -120 {lab=ifin}
N 700 -450 700 -60 {lab=ifip}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -820 0 0 {name=MREFI l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -820 0 0 {name=l54 lab=vdda}
T {reference diode, 5 uA from ib, Vov about 0.3 V} 40 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -820 0 0 {name=MTAI l=4u w=2.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -820 0 1 {name=l55 lab=ib_gm_i}
C {lab_pin.sym} 320 -820 0 0 {name=l56 lab=vdda}
T {tail 3.5 uA, covers 3 uA swing plus 0.5 uA floor} 340 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -820 0 1 {name=MTBI l=4u w=2.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -820 0 0 {name=l57 lab=ib_gm_i}
C {lab_pin.sym} 600 -820 0 1 {name=l58 lab=vdda}
T {tail matched to MTAI} 620 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 -700 3 0 {name=RDEGI w=0.5u l=84u model=rppd body=vss spiceprefix=X b=9 m=1}
T {430 kOhm degeneration: 2 uS with 2/gm, 2.3 uA at 1 V} 380 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -620 0 0 {name=MAI l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -620 0 1 {name=l61 lab=gin}
T {pair side of the ifin output, 1/gm 19 kOhm at 3.5 uA, own well} 100 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -620 0 1 {name=MBI l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -620 0 0 {name=l62 lab=gip}
T {matched to MAI} 620 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -480 2 1 {name=MSAPI l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -480 0 1 {name=l63 lab=en}
C {lab_pin.sym} 220 -480 0 0 {name=l64 lab=vss}
T {en switch, under 5 kOhm on at 0.8 V} 60 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -480 2 1 {name=MSADI l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -480 0 1 {name=l65 lab=enn}
C {lab_pin.sym} 420 -480 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -480 2 0 {name=MSBDI l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -480 0 0 {name=l67 lab=enn}
C {lab_pin.sym} 500 -480 0 1 {name=l68 lab=vss}
T {dump switches, matched to MSAPI} 380 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 -420 0 0 {name=l69 lab=dump}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -480 2 0 {name=MSBNI l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -480 0 0 {name=l70 lab=en}
C {lab_pin.sym} 700 -480 0 1 {name=l71 lab=vss}
T {en switch, matched} 720 -440 0 0 0.2 0.2 {}
T {A positive output offset lowers vip, which must raise the current into ifip:
the side fed by gin (MAI) goes to ifin, the side fed by gip (MBI) to ifip} 60 -1060 0 0 0.2 0.2 {}

N 920 -900 920 -850 {lab=vdda}
N 920 -790 920 -760 {lab=ib_gm_q}
N 880 -820 880 -760 {lab=ib_gm_q}
N 840 -760 920 -760 {lab=ib_gm_q}
N 1120 -900 1120 -850 {lab=vdda}
N 1400 -900 1400 -850 {lab=vdda}
N 1120 -790 1120 -650 {lab=saq}
N 1120 -700 1230 -700 {lab=saq}
N 1290 -700 1400 -700 {lab=sbq}
N 1400 -790 1400 -650 {lab=sbq}
N 1120 -620 1150 -620 {lab=saq}
N 1150 -620 1150 -670 {lab=saq}
N 1150 -670 1120 -670 {lab=saq}
N 1400 -620 1370 -620 {lab=sbq}
N 1370 -620 1370 -670 {lab=sbq}
N 1370 -670 1400 -670 {lab=sbq}
N 1120 -590 1120 -540 {lab=daq}
N 1020 -540 1220 -540 {lab=daq}
N 1020 -540 1020 -510 {lab=daq}
N 1220 -540 1220 -510 {lab=daq}
N 1400 -590 1400 -540 {lab=dbq}
N 1300 -540 1500 -540 {lab=dbq}
N 1300 -540 1300 -510 {lab=dbq}
N 1500 -540 1500 -510 {lab=dbq}
N 1220 -450 1220 -420 {lab=dump}
N 1300 -450 1300 -420 {lab=dump}
N 1220 -420 1300 -420 {lab=dump}
N 1260 -420 1260 -380 {lab=dump}
N 1220 -380 1260 -380 {lab=dump}
N 1220 -380 1220 -350 {lab=dump}
N 1020 -450 1020 -310 {lab=ifqn}
N 1020 -340 1160 -340 {lab=ifqn}
N 1160 -340 1160 -310 {lab=ifqn}
N 1500 -450 1500 -310 {lab=ifqp}
N 1360 -340 1500 -340 {lab=ifqp}
N 1360 -340 1360 -310 {lab=ifqp}
N 1020 -250 1020 -60 {lab=ifip}
N 1160 -250 1160 -120 {lab=ifin}
N 1360 -250 1360 -60 {lab=ifip}
N 1500 -250 1500 -120 {lab=ifin}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -820 0 0 {name=MREFQ l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -820 0 0 {name=l74 lab=vdda}
T {reference diode, 5 uA from ib, Vov about 0.3 V} 840 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -820 0 0 {name=MTAQ l=4u w=2.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -820 0 1 {name=l75 lab=ib_gm_q}
C {lab_pin.sym} 1120 -820 0 0 {name=l76 lab=vdda}
T {tail 3.5 uA, covers 3 uA swing plus 0.5 uA floor} 1140 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -820 0 1 {name=MTBQ l=4u w=2.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -820 0 0 {name=l77 lab=ib_gm_q}
C {lab_pin.sym} 1400 -820 0 1 {name=l78 lab=vdda}
T {tail matched to MTAQ} 1420 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 -700 3 0 {name=RDEGQ w=0.5u l=84u model=rppd body=vss spiceprefix=X b=9 m=1}
T {430 kOhm degeneration} 1180 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -620 0 0 {name=MAQ l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -620 0 1 {name=l81 lab=gqn}
T {pair side of the ifqn output, own well} 900 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -620 0 1 {name=MBQ l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1440 -620 0 0 {name=l82 lab=gqp}
T {matched to MAQ} 1420 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -480 2 1 {name=MSAPQ l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -480 0 1 {name=l83 lab=en}
C {lab_pin.sym} 1020 -480 0 0 {name=l84 lab=vss}
T {en switch, under 5 kOhm on at 0.8 V} 860 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -480 2 1 {name=MSADQ l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -480 0 1 {name=l85 lab=enn}
C {lab_pin.sym} 1220 -480 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -480 2 0 {name=MSBDQ l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -480 0 0 {name=l87 lab=enn}
C {lab_pin.sym} 1300 -480 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -480 2 0 {name=MSBNQ l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -480 0 0 {name=l89 lab=en}
C {lab_pin.sym} 1500 -480 0 1 {name=l90 lab=vss}
T {en and dump switches matched to MSAPQ} 1300 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -350 0 0 {name=MND l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -320 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1260 -350 0 0 {name=l94 lab=vss}
T {dump sink, takes up to 15 uA near the folded nodes' potential} 1040 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -280 0 0 {name=MQ4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -280 0 1 {name=l95 lab=c2n}
C {lab_pin.sym} 1020 -280 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -280 0 0 {name=MQ2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -280 0 1 {name=l97 lab=c2}
C {lab_pin.sym} 1160 -280 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 -280 0 1 {name=MQ1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 -280 0 0 {name=l99 lab=c2}
C {lab_pin.sym} 1360 -280 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -280 0 1 {name=MQ3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -280 0 0 {name=l101 lab=c2n}
C {lab_pin.sym} 1500 -280 0 1 {name=l102 lab=vss}
T {c2 chopper: straight on c2, crossed on c2n, carries up to 3 uA} 1040 -230 0 0 0.2 0.2 {}

N 1900 -900 1900 -850 {lab=vdda}
N 1900 -790 1900 -760 {lab=u1}
N 1820 -760 1980 -760 {lab=u1}
N 1820 -760 1820 -730 {lab=u1}
N 1980 -760 1980 -730 {lab=u1}
N 2300 -900 2300 -850 {lab=vdda}
N 2300 -790 2300 -760 {lab=u2}
N 2220 -760 2380 -760 {lab=u2}
N 2220 -760 2220 -730 {lab=u2}
N 2380 -760 2380 -730 {lab=u2}
N 1820 -670 1820 -620 {lab=wn}
N 1820 -620 2220 -620 {lab=wn}
N 2220 -670 2220 -620 {lab=wn}
N 1900 -620 1900 -530 {lab=wn}
N 1980 -670 1980 -580 {lab=wp}
N 1980 -580 2380 -580 {lab=wp}
N 2380 -670 2380 -580 {lab=wp}
N 2300 -580 2300 -530 {lab=wp}
N 1900 -470 1900 -410 {lab=o1n}
N 2300 -470 2300 -410 {lab=o1p}
N 1900 -350 1900 -310 {lab=hn}
N 1820 -310 1980 -310 {lab=hn}
N 1820 -310 1820 -280 {lab=hn}
N 1980 -310 1980 -280 {lab=hn}
N 2300 -350 2300 -310 {lab=hp}
N 2220 -310 2380 -310 {lab=hp}
N 2220 -310 2220 -280 {lab=hp}
N 2380 -310 2380 -280 {lab=hp}
N 1820 -220 1820 -180 {lab=ifip}
N 1820 -180 2220 -180 {lab=ifip}
N 2220 -220 2220 -180 {lab=ifip}
N 1900 -180 1900 820 {lab=ifip}
N 1980 -220 1980 -140 {lab=ifin}
N 1980 -140 2380 -140 {lab=ifin}
N 2380 -220 2380 -140 {lab=ifin}
N 2300 -140 2300 820 {lab=ifin}
N 1840 200 1900 200 {lab=ifip}
N 2300 200 2360 200 {lab=ifin}
N 1900 880 1900 1000 {lab=vss}
N 2300 880 2300 1000 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -820 0 0 {name=MS1 l=12u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -820 0 1 {name=l103 lab=cmi}
C {lab_pin.sym} 1900 -820 0 0 {name=l104 lab=vdda}
T {15 uA, low gm and 144 um2 for 1/f, as the CMFB diode} 1940 -850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -820 0 1 {name=MS2 l=12u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -820 0 0 {name=l105 lab=cmi}
C {lab_pin.sym} 2300 -820 0 1 {name=l106 lab=vdda}
T {source side 2} 2360 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -700 2 1 {name=MU1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -700 0 1 {name=l107 lab=cn}
C {lab_pin.sym} 1820 -700 0 0 {name=l108 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -700 2 1 {name=MU3 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -700 0 1 {name=l109 lab=c}
C {lab_pin.sym} 1980 -700 0 0 {name=l110 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -700 2 0 {name=MU4 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -700 0 0 {name=l111 lab=c}
C {lab_pin.sym} 2220 -700 0 1 {name=l112 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -700 2 0 {name=MU2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -700 0 0 {name=l113 lab=cn}
C {lab_pin.sym} 2380 -700 0 1 {name=l114 lab=vdda}
T {output-side chopper: straight on cn, crossed on c} 2000 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 -500 0 0 {name=MCP1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -500 0 1 {name=l115 lab=vcp}
C {lab_pin.sym} 1900 -500 0 0 {name=l116 lab=vdda}
T {PMOS cascode, 15 uA} 1940 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -500 0 1 {name=MCP2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2340 -500 0 0 {name=l117 lab=vcp}
C {lab_pin.sym} 2300 -500 0 1 {name=l118 lab=vdda}
C {lab_pin.sym} 1900 -440 0 0 {name=l119 lab=o1n}
C {lab_pin.sym} 2300 -440 0 1 {name=l120 lab=o1p}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 -380 0 0 {name=MCN1 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -380 0 1 {name=l123 lab=vcn}
C {lab_pin.sym} 1900 -380 0 0 {name=l124 lab=vss}
T {15 uA, 0.15 V overdrive} 1940 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 -380 0 1 {name=MCN2 l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 -380 0 0 {name=l125 lab=vcn}
C {lab_pin.sym} 2300 -380 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -250 2 1 {name=MD1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -250 0 1 {name=l127 lab=c}
C {lab_pin.sym} 1820 -250 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 -250 2 1 {name=MD4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -250 0 1 {name=l129 lab=cn}
C {lab_pin.sym} 1980 -250 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 -250 2 0 {name=MD3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -250 0 0 {name=l131 lab=cn}
C {lab_pin.sym} 2220 -250 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -250 2 0 {name=MD2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -250 0 0 {name=l133 lab=c}
C {lab_pin.sym} 2380 -250 0 1 {name=l134 lab=vss}
T {demodulator: straight on c, crossed on cn, a few ohms beside the cascode} 1960 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 850 0 0 {name=MNS1 l=16u w=82u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 850 0 1 {name=l137 lab=vbn}
C {lab_pin.sym} 1900 850 0 0 {name=l138 lab=vss}
T {65 uA, 0.45 V overdrive and 1300 um2 keep its 1/f low} 1560 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 850 0 1 {name=MNS2 l=16u w=82u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 850 0 0 {name=l139 lab=vbn}
C {lab_pin.sym} 2300 850 0 1 {name=l140 lab=vss}
T {sink side 2} 2360 900 0 0 0.2 0.2 {}

N 2720 -900 2720 -850 {lab=vdda}
N 2720 -790 2720 -740 {lab=ca}
N 2640 -740 2800 -740 {lab=ca}
N 2640 -740 2640 -710 {lab=ca}
N 2800 -740 2800 -710 {lab=ca}
N 3120 -900 3120 -850 {lab=vdda}
N 3120 -790 3120 -740 {lab=cb}
N 3040 -740 3200 -740 {lab=cb}
N 3040 -740 3040 -710 {lab=cb}
N 3200 -740 3200 -710 {lab=cb}
N 2800 -650 2800 -560 {lab=cy}
N 3040 -650 3040 -560 {lab=cy}
N 2800 -560 3040 -560 {lab=cy}
N 2920 -560 2920 820 {lab=cy}
N 2880 850 2880 790 {lab=cy}
N 2880 790 2920 790 {lab=cy}
N 2640 -650 2640 -500 {lab=cx}
N 3200 -650 3200 -500 {lab=cx}
N 2640 -500 3200 -500 {lab=cx}
N 2760 -500 2760 820 {lab=cx}
N 2720 850 2720 790 {lab=cx}
N 2720 790 2760 790 {lab=cx}
N 2760 760 3280 760 {lab=cx}
N 3280 760 3280 850 {lab=cx}
N 3320 -900 3320 -850 {lab=vdda}
N 3280 -820 3280 -760 {lab=cmo}
N 3280 -760 3320 -760 {lab=cmo}
N 3320 -790 3320 820 {lab=cmo}
N 3320 0 3450 0 {lab=cmo}
N 2760 880 2760 1000 {lab=vss}
N 2920 880 2920 1000 {lab=vss}
N 3320 880 3320 1000 {lab=vss}
C {lab_pin.sym} 3450 -300 0 1 {name=l141 lab=o1p}
C {lab_pin.sym} 3450 -260 0 1 {name=l142 lab=o1n}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -820 0 0 {name=MCT1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -820 0 1 {name=l143 lab=ib}
C {lab_pin.sym} 2720 -820 0 0 {name=l144 lab=vdda}
T {5 uA tail} 2740 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 -820 0 1 {name=MCT2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3160 -820 0 0 {name=l145 lab=ib}
C {lab_pin.sym} 3120 -820 0 1 {name=l146 lab=vdda}
T {5 uA tail} 3160 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -680 0 0 {name=MCA1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -680 0 1 {name=l147 lab=o1p}
C {lab_pin.sym} 2640 -680 0 0 {name=l148 lab=vdda}
T {senses o1p} 2560 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2820 -680 0 1 {name=MCA2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 -680 0 0 {name=l149 lab=vg2}
C {lab_pin.sym} 2800 -680 0 1 {name=l150 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 3020 -680 0 0 {name=MCB2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3000 -680 0 1 {name=l151 lab=vg2}
C {lab_pin.sym} 3040 -680 0 0 {name=l152 lab=vdda}
T {reference} 2860 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3220 -680 0 1 {name=MCB1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3240 -680 0 0 {name=l153 lab=o1n}
C {lab_pin.sym} 3200 -680 0 1 {name=l154 lab=vdda}
T {senses o1n} 3220 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 850 0 0 {name=MNX l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 850 0 0 {name=l155 lab=vss}
T {sense diode} 2700 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 850 0 0 {name=MNY l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 850 0 0 {name=l156 lab=vss}
T {reference diode, balances the pairs} 2860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 850 0 0 {name=MNXM l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 850 0 0 {name=l157 lab=vss}
T {15 uA into the source bias, 3x the sense diode} 3260 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -820 0 0 {name=MPD l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -820 0 0 {name=l158 lab=vdda}
T {source bias diode at the sources' current and W/L:
a ninth of their gate keeps the pole at cmo
far above the CM loop's unity gain;
cmo joins cmi at the level above} 3340 -720 0 0 0.2 0.2 {}

N 120 330 120 820 {lab=vbn}
N 80 850 80 790 {lab=vbn}
N 80 790 120 790 {lab=vbn}
N 420 330 420 820 {lab=vcn}
N 380 850 380 790 {lab=vcn}
N 380 790 420 790 {lab=vcn}
N 720 330 720 820 {lab=vcp}
N 680 300 680 360 {lab=vcp}
N 680 360 720 360 {lab=vcp}
N 120 880 120 1000 {lab=vss}
N 420 880 420 1000 {lab=vss}
N 720 880 720 1000 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 300 0 0 {name=MPN l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 270 0 0 {name=l159 lab=vdda}
C {lab_pin.sym} 80 300 0 1 {name=l160 lab=ib}
C {lab_pin.sym} 120 300 0 0 {name=l172 lab=vdda}
T {10 uA into the sink bias diode} 140 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 850 0 0 {name=MNB l=16u w=12.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 850 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 120 600 0 0 {name=l162 lab=vbn}
T {sink bias diode, 1/6.5 of a sink} 140 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MPC l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l163 lab=vdda}
C {lab_pin.sym} 380 300 0 1 {name=l164 lab=ib}
C {lab_pin.sym} 420 300 0 0 {name=l173 lab=vdda}
T {5 uA for the cascode bias} 440 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 850 0 0 {name=MNC l=4u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 850 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l166 lab=vcn}
T {high Vgs sets vcn near 1.3 V} 440 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 300 0 0 {name=MPP l=4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l167 lab=vdda}
C {lab_pin.sym} 720 300 0 0 {name=l168 lab=vdda}
T {high Vsg puts vcp near 1.4 V} 740 400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 850 0 0 {name=MNP l=4u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 850 0 1 {name=l169 lab=vbn}
C {lab_pin.sym} 720 850 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 720 600 0 0 {name=l171 lab=vcp}
T {5 uA for the PMOS cascode bias} 740 760 0 0 0.2 0.2 {}
C {lab_wire.sym} -900 -470 0 0 {name=l174 sig_type=std_logic lab=g1}
C {lab_wire.sym} -1280 -700 0 0 {name=l175 sig_type=std_logic lab=k1}
C {lab_wire.sym} -1240 -585 0 0 {name=l176 sig_type=std_logic lab=r1}
C {lab_wire.sym} -900 470 0 0 {name=l177 sig_type=std_logic lab=g2}
C {lab_wire.sym} -1280 700 0 0 {name=l178 sig_type=std_logic lab=k2}
C {lab_wire.sym} -1240 585 0 0 {name=l179 sig_type=std_logic lab=r2}
C {lab_wire.sym} -300 -260 0 0 {name=l180 sig_type=std_logic lab=ts}
C {lab_wire.sym} 360 -700 0 0 {name=l181 sig_type=std_logic lab=sai}
C {lab_wire.sym} 560 -700 0 0 {name=l182 sig_type=std_logic lab=sbi}
C {lab_wire.sym} 270 -540 0 0 {name=l183 sig_type=std_logic lab=dai}
C {lab_wire.sym} 550 -540 0 0 {name=l184 sig_type=std_logic lab=dbi}
C {lab_wire.sym} 1160 -700 0 0 {name=l185 sig_type=std_logic lab=saq}
C {lab_wire.sym} 1360 -700 0 0 {name=l186 sig_type=std_logic lab=sbq}
C {lab_wire.sym} 1070 -540 0 0 {name=l187 sig_type=std_logic lab=daq}
C {lab_wire.sym} 1350 -540 0 0 {name=l188 sig_type=std_logic lab=dbq}
C {lab_wire.sym} 1240 -420 0 0 {name=l189 sig_type=std_logic lab=dump}
C {lab_wire.sym} 1090 -340 0 0 {name=l190 sig_type=std_logic lab=ifqn}
C {lab_wire.sym} 1430 -340 0 0 {name=l191 sig_type=std_logic lab=ifqp}
C {lab_wire.sym} 1860 -760 0 0 {name=l192 sig_type=std_logic lab=u1}
C {lab_wire.sym} 2340 -760 0 0 {name=l193 sig_type=std_logic lab=u2}
C {lab_wire.sym} 2100 -620 0 0 {name=l194 sig_type=std_logic lab=wn}
C {lab_wire.sym} 2100 -580 0 0 {name=l195 sig_type=std_logic lab=wp}
C {lab_wire.sym} 1860 -310 0 0 {name=l196 sig_type=std_logic lab=hn}
C {lab_wire.sym} 2340 -310 0 0 {name=l197 sig_type=std_logic lab=hp}
C {lab_wire.sym} 2680 -740 0 0 {name=l198 sig_type=std_logic lab=ca}
C {lab_wire.sym} 3080 -740 0 0 {name=l199 sig_type=std_logic lab=cb}
C {lab_wire.sym} 2700 -500 0 0 {name=l200 sig_type=std_logic lab=cx}
C {lab_wire.sym} 2860 -560 0 0 {name=l201 sig_type=std_logic lab=cy}

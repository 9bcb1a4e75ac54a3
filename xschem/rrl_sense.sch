v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rrl_sense: 1/190 attenuator, weak-inversion PMOS pairs, output choppers c and q, about 8 nS a pair; the integrators' input CM, against their output CM, trims the sinks ahead of the choppers} -3000 -1100 0 0 0.6 0.6 {}
T {reference, CM amplifiers} -2800 -980 0 0 0.4 0.4 {}
T {input attenuator} -560 -980 0 0 0.4 0.4 {}
T {in-phase transconductor, c chopper} 500 -980 0 0 0.4 0.4 {}
T {quadrature transconductor, q chopper} 2360 -980 0 0 0.4 0.4 {}
C {iopin.sym} -3000 -900 0 1 {name=p1 lab=vdda}
C {iopin.sym} -3000 760 0 1 {name=p2 lab=vss}
C {iopin.sym} -3000 -680 0 1 {name=p3 lab=ib}
C {ipin.sym} -3000 -200 0 0 {name=p4 lab=vip}
C {ipin.sym} -3000 -160 0 0 {name=p19 lab=vin}
C {ipin.sym} -3000 -120 0 0 {name=p20 lab=vqp}
C {ipin.sym} -3000 -80 0 0 {name=p21 lab=vqn}
C {ipin.sym} -3000 520 0 0 {name=p5 lab=inp}
C {ipin.sym} -3000 480 0 0 {name=p6 lab=inn}
C {ipin.sym} -3000 60 0 0 {name=p7 lab=c}
C {ipin.sym} -3000 100 0 0 {name=p8 lab=cn}
C {ipin.sym} -3000 140 0 0 {name=p9 lab=q}
C {ipin.sym} -3000 180 0 0 {name=p10 lab=qn}
C {opin.sym} 4100 -400 0 0 {name=p11 lab=iip}
C {opin.sym} 4100 -360 0 0 {name=p12 lab=iin}
C {opin.sym} 4100 -280 0 0 {name=p13 lab=iqp}
C {opin.sym} 4100 -240 0 0 {name=p14 lab=iqn}
C {opin.sym} -3000 -300 0 1 {name=p15 lab=cmio}
C {ipin.sym} -3000 580 0 0 {name=p16 lab=cmii}
C {opin.sym} -3000 420 0 1 {name=p17 lab=cmqo}
C {ipin.sym} -3000 620 0 0 {name=p18 lab=cmqi}
N -3000 -900 4100 -900 {lab=vdda}
N -3000 760 4100 760 {lab=vss}

N -2780 -900 -2780 -790 {lab=vdda}
N -2780 -760 -2770 -760 {lab=vdda}
N -2770 -760 -2770 -800 {lab=vdda}
N -2770 -800 -2780 -800 {lab=vdda}
N -2820 -760 -2820 -680 {lab=ib}
N -2780 -730 -2780 -680 {lab=ib}
N -3000 -680 -2820 -680 {lab=ib}
N -2820 -680 -2780 -680 {lab=ib}
C {sg13g2_pr/sg13_hv_pmos.sym} -2800 -760 0 0 {name=MREF l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {reference diode, 5 uA from ib} -2900 -650 0 0 0.2 0.2 {}

N -3000 580 -2700 580 {lab=cmii}
N -2700 580 -2700 610 {lab=cmii}
N -2700 670 -2700 760 {lab=vss}
N -3000 620 -2900 620 {lab=cmqi}
N -2900 620 -2900 650 {lab=cmqi}
N -2900 710 -2900 760 {lab=vss}
C {sg13g2_pr/cap_cpara.sym} -2700 640 0 0 {name=CPCI model=cparasitic C=10f spiceprefix=X}
T {sink gate line, in-phase} -2680 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -2900 680 0 0 {name=CPCQ model=cparasitic C=10f spiceprefix=X}
T {sink gate line, quadrature} -2880 720 0 0 0.2 0.2 {}

N -2580 -900 -2580 -790 {lab=vdda}
N -2580 -760 -2570 -760 {lab=vdda}
N -2570 -760 -2570 -800 {lab=vdda}
N -2570 -800 -2580 -800 {lab=vdda}
N -2580 -730 -2580 170 {lab=cmio}
N -2620 200 -2620 140 {lab=cmio}
N -2620 140 -2580 140 {lab=cmio}
N -2580 200 -2570 200 {lab=vss}
N -2570 200 -2570 240 {lab=vss}
N -2570 240 -2580 240 {lab=vss}
N -2580 230 -2580 320 {lab=vss}
N -3000 -300 -2580 -300 {lab=cmio}
N -2100 -900 -2100 -790 {lab=vdda}
N -2100 -760 -2090 -760 {lab=vdda}
N -2090 -760 -2090 -800 {lab=vdda}
N -2090 -800 -2100 -800 {lab=vdda}
N -2100 -730 -2100 -620 {lab=shi}
N -2380 -620 -1780 -620 {lab=shi}
N -2380 -620 -2380 -550 {lab=shi}
N -2180 -620 -2180 -550 {lab=shi}
N -1980 -620 -1980 -550 {lab=shi}
N -1780 -620 -1780 -550 {lab=shi}
N -2380 -520 -2370 -520 {lab=shi}
N -2370 -520 -2370 -560 {lab=shi}
N -2370 -560 -2380 -560 {lab=shi}
N -2180 -520 -2170 -520 {lab=shi}
N -2170 -520 -2170 -560 {lab=shi}
N -2170 -560 -2180 -560 {lab=shi}
N -1980 -520 -1970 -520 {lab=shi}
N -1970 -520 -1970 -560 {lab=shi}
N -1970 -560 -1980 -560 {lab=shi}
N -1780 -520 -1770 -520 {lab=shi}
N -1770 -520 -1770 -560 {lab=shi}
N -1770 -560 -1780 -560 {lab=shi}
N -2380 -490 -2380 -420 {lab=cmio}
N -2180 -490 -2180 -420 {lab=cmio}
N -2580 -420 -2180 -420 {lab=cmio}
N -1980 -490 -1980 320 {lab=vss}
N -1780 -490 -1780 320 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -2600 -760 0 0 {name=MTNI l=16u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -2620 -760 0 0 {name=l1 lab=ib}
T {fixed half of the sink diode's 0.3 uA} -2570 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2600 200 0 0 {name=MNDI l=40u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {in-phase sink diode, twice a sink} -2570 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2120 -760 0 0 {name=MHTI l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -2140 -760 0 0 {name=l2 lab=ib}
T {in-phase CM amplifier tail 0.3 uA:
trims each sink by -50% to +50%} -2090 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2400 -520 0 0 {name=MHI3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -2420 -520 0 0 {name=l3 lab=vip}
T {senses the integrator output
vip: the trim sets the input
CM to the output CM, so it rests
while the reset joins them} -2370 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2200 -520 0 0 {name=MHI4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -2220 -520 0 0 {name=l4 lab=vin}
T {senses vin, matched to MHI3} -2170 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2000 -520 0 0 {name=MHI1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -2020 -520 0 0 {name=l5 lab=iip}
T {senses iip by its gate only:
no current after the chopper} -1970 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1800 -520 0 0 {name=MHI2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1820 -520 0 0 {name=l6 lab=iin}
T {senses iin, matched to MHI1} -1770 -460 0 0 0.2 0.2 {}
C {lab_wire.sym} -2300 -620 0 0 {name=l7 sig_type=std_logic lab=shi}
C {lab_wire.sym} -2800 -300 0 0 {name=l8 sig_type=std_logic lab=cmio}

N -1480 -900 -1480 -790 {lab=vdda}
N -1480 -760 -1470 -760 {lab=vdda}
N -1470 -760 -1470 -800 {lab=vdda}
N -1470 -800 -1480 -800 {lab=vdda}
N -1480 -730 -1480 170 {lab=cmqo}
N -1520 200 -1520 140 {lab=cmqo}
N -1520 140 -1480 140 {lab=cmqo}
N -1480 200 -1470 200 {lab=vss}
N -1470 200 -1470 240 {lab=vss}
N -1470 240 -1480 240 {lab=vss}
N -1480 230 -1480 320 {lab=vss}
N -1480 0 -1560 0 {lab=cmqo}
N -1560 0 -1560 420 {lab=cmqo}
N -1560 420 -3000 420 {lab=cmqo}
N -1000 -900 -1000 -790 {lab=vdda}
N -1000 -760 -990 -760 {lab=vdda}
N -990 -760 -990 -800 {lab=vdda}
N -990 -800 -1000 -800 {lab=vdda}
N -1000 -730 -1000 -620 {lab=shq}
N -1280 -620 -680 -620 {lab=shq}
N -1280 -620 -1280 -550 {lab=shq}
N -1080 -620 -1080 -550 {lab=shq}
N -880 -620 -880 -550 {lab=shq}
N -680 -620 -680 -550 {lab=shq}
N -1280 -520 -1270 -520 {lab=shq}
N -1270 -520 -1270 -560 {lab=shq}
N -1270 -560 -1280 -560 {lab=shq}
N -1080 -520 -1070 -520 {lab=shq}
N -1070 -520 -1070 -560 {lab=shq}
N -1070 -560 -1080 -560 {lab=shq}
N -880 -520 -870 -520 {lab=shq}
N -870 -520 -870 -560 {lab=shq}
N -870 -560 -880 -560 {lab=shq}
N -680 -520 -670 -520 {lab=shq}
N -670 -520 -670 -560 {lab=shq}
N -670 -560 -680 -560 {lab=shq}
N -1280 -490 -1280 -420 {lab=cmqo}
N -1080 -490 -1080 -420 {lab=cmqo}
N -1480 -420 -1080 -420 {lab=cmqo}
N -880 -490 -880 320 {lab=vss}
N -680 -490 -680 760 {lab=vss}
N -2580 320 -680 320 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -1500 -760 0 0 {name=MTNQ l=16u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1520 -760 0 0 {name=l9 lab=ib}
T {fixed half, as MTNI} -1470 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1500 200 0 0 {name=MNDQ l=40u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {quadrature sink diode, as MNDI} -1470 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1020 -760 0 0 {name=MHTQ l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1040 -760 0 0 {name=l10 lab=ib}
T {quadrature CM amplifier tail, as MHTI} -990 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 -520 0 0 {name=MHQ3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1320 -520 0 0 {name=l11 lab=vqp}
T {senses vqp, as MHI3} -1270 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -520 0 0 {name=MHQ4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -1120 -520 0 0 {name=l12 lab=vqn}
T {senses vqn, matched to MHQ3} -1070 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -520 0 0 {name=MHQ1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -920 -520 0 0 {name=l13 lab=iqp}
T {senses iqp by its gate only} -870 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -700 -520 0 0 {name=MHQ2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -720 -520 0 0 {name=l14 lab=iqn}
T {senses iqn,
matched to MHQ1} -670 -460 0 0 0.2 0.2 {}
C {lab_wire.sym} -1200 -620 0 0 {name=l15 sig_type=std_logic lab=shq}
C {lab_wire.sym} -2200 420 0 0 {name=l16 sig_type=std_logic lab=cmqo}

N -3000 480 -560 480 {lab=inn}
N -560 480 -560 -680 {lab=inn}
N -560 -680 -400 -680 {lab=inn}
N -400 -680 -400 -630 {lab=inn}
N -3000 520 -520 520 {lab=inp}
N -520 520 -520 -290 {lab=inp}
N -520 -290 -400 -290 {lab=inp}
N -400 -570 -400 -490 {lab=an}
N -400 -430 -400 -350 {lab=ap}
N -400 -530 400 -530 {lab=an}
N 400 -530 400 -820 {lab=an}
N 400 -820 980 -820 {lab=an}
N 980 -820 980 -520 {lab=an}
N 980 -520 940 -520 {lab=an}
N -400 -390 460 -390 {lab=ap}
N 460 -390 460 -520 {lab=ap}
N 460 -520 500 -520 {lab=ap}
N 300 -490 300 -530 {lab=an}
N 300 -430 300 760 {lab=vss}
N 360 -360 360 -390 {lab=ap}
N 360 -300 360 760 {lab=vss}
C {sg13g2_pr/rhigh.sym} -400 -600 2 1 {name=RA3 w=0.5u l=31u model=rhigh body=vss spiceprefix=X b=9 m=1}
T {1 MOhm arm,
matched to RA1} -510 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 -460 2 1 {name=RA2 w=0.5u l=3.3u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {10.5 kOhm:
attenuation
1/190, +-9.5 mV
at the pairs} -510 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 -320 2 1 {name=RA1 w=0.5u l=31u model=rhigh body=vss spiceprefix=X b=9 m=1}
T {1 MOhm arm:
0.9 uA at 1.8 V
differential} -510 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 -460 0 0 {name=CPAN model=cparasitic C=5f spiceprefix=X}
T {attenuator tap
to the pairs} 310 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 360 -330 0 0 {name=CPAP model=cparasitic C=5f spiceprefix=X}
T {attenuator tap
to the pairs} 370 -300 0 0 0.2 0.2 {}
C {lab_wire.sym} -200 -530 0 0 {name=l17 sig_type=std_logic lab=an}
C {lab_wire.sym} -200 -390 0 0 {name=l18 sig_type=std_logic lab=ap}

N 720 -900 720 -790 {lab=vdda}
N 720 -760 730 -760 {lab=vdda}
N 730 -760 730 -800 {lab=vdda}
N 730 -800 720 -800 {lab=vdda}
N 720 -730 720 -620 {lab=si}
N 540 -620 900 -620 {lab=si}
N 540 -620 540 -550 {lab=si}
N 900 -620 900 -550 {lab=si}
N 540 -520 550 -520 {lab=si}
N 550 -520 550 -560 {lab=si}
N 550 -560 540 -560 {lab=si}
N 900 -520 890 -520 {lab=si}
N 890 -520 890 -560 {lab=si}
N 890 -560 900 -560 {lab=si}
N 540 -490 540 170 {lab=d1i}
N 900 -490 900 170 {lab=d2i}
N 540 200 550 200 {lab=vss}
N 550 200 550 240 {lab=vss}
N 550 240 540 240 {lab=vss}
N 540 230 540 760 {lab=vss}
N 900 200 890 200 {lab=vss}
N 890 200 890 240 {lab=vss}
N 890 240 900 240 {lab=vss}
N 900 230 900 760 {lab=vss}
N 540 100 800 100 {lab=d1i}
N 800 100 800 400 {lab=d1i}
N 800 400 1420 400 {lab=d1i}
N 1420 400 1420 -20 {lab=d1i}
N 1420 -20 1700 -20 {lab=d1i}
N 900 -60 1300 -60 {lab=d2i}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -760 0 0 {name=MTI l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -760 0 0 {name=l19 lab=ib}
T {in-phase tail 0.3 uA, sets the loop's
unity gain near 600 Hz at tt} 740 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -520 0 0 {name=MI1 l=8u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {in-phase pair, weak inversion,
320 um2: 0.36 mV offset} 560 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -520 0 1 {name=MI2 l=8u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {in-phase pair, matched to MI1} 700 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 200 0 0 {name=MSI1 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l20 lab=cmii}
T {sink half the tail before the chopper,
trimmed by the CM loop, 0.5% match} 560 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 200 0 1 {name=MSI2 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 200 0 1 {name=l21 lab=cmii}
T {sink half the tail before the chopper,
trimmed by the CM loop, 0.5% match} 930 260 0 0 0.2 0.2 {}
C {lab_wire.sym} 800 -620 0 0 {name=l22 sig_type=std_logic lab=si}
C {lab_wire.sym} 1100 400 0 0 {name=l23 sig_type=std_logic lab=d1i}
C {lab_wire.sym} 1000 -60 0 0 {name=l24 sig_type=std_logic lab=d2i}

N 1100 -130 1100 -60 {lab=d2i}
N 1300 -130 1300 -60 {lab=d2i}
N 1500 -130 1500 -20 {lab=d1i}
N 1700 -130 1700 -20 {lab=d1i}
N 1100 -190 1100 -280 {lab=iip}
N 1700 -190 1700 -280 {lab=iip}
N 1300 -190 1300 -240 {lab=iin}
N 1500 -190 1500 -240 {lab=iin}
N 1100 -160 1110 -160 {lab=vss}
N 1110 -160 1110 -120 {lab=vss}
N 1110 -120 1180 -120 {lab=vss}
N 1300 -160 1310 -160 {lab=vss}
N 1310 -160 1310 -120 {lab=vss}
N 1310 -120 1380 -120 {lab=vss}
N 1500 -160 1510 -160 {lab=vss}
N 1510 -160 1510 -120 {lab=vss}
N 1510 -120 1580 -120 {lab=vss}
N 1700 -160 1710 -160 {lab=vss}
N 1710 -160 1710 -120 {lab=vss}
N 1710 -120 1780 -120 {lab=vss}
N 1100 -280 2100 -280 {lab=iip}
N 2100 -280 2100 -860 {lab=iip}
N 2100 -860 3980 -860 {lab=iip}
N 3980 -860 3980 -400 {lab=iip}
N 3980 -400 4100 -400 {lab=iip}
N 1300 -240 2140 -240 {lab=iin}
N 2140 -240 2140 -840 {lab=iin}
N 2140 -840 3940 -840 {lab=iin}
N 3940 -840 3940 -360 {lab=iin}
N 3940 -360 4100 -360 {lab=iin}
N 1820 -200 1820 -240 {lab=iin}
N 1820 -140 1820 760 {lab=vss}
N 1960 -200 1960 -280 {lab=iip}
N 1960 -140 1960 760 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -160 0 0 {name=MCI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -160 0 0 {name=l25 lab=c}
C {lab_pin.sym} 1180 -120 0 1 {name=l26 lab=vss}
T {chopper c straight,
small for charge} 1090 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -160 0 0 {name=MCI3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -160 0 0 {name=l27 lab=cn}
C {lab_pin.sym} 1380 -120 0 1 {name=l28 lab=vss}
T {chopper c crossed} 1290 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -160 0 0 {name=MCI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -160 0 0 {name=l29 lab=c}
C {lab_pin.sym} 1580 -120 0 1 {name=l30 lab=vss}
T {chopper c straight} 1490 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -160 0 0 {name=MCI4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 -160 0 0 {name=l31 lab=cn}
C {lab_pin.sym} 1780 -120 0 1 {name=l32 lab=vss}
T {chopper c crossed} 1690 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 -170 0 0 {name=CPIIN model=cparasitic C=10f spiceprefix=X}
T {output to the
in-phase integrator} 1830 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1960 -170 0 0 {name=CPIIP model=cparasitic C=10f spiceprefix=X}
T {output to the
in-phase integrator} 1970 -110 0 0 0.2 0.2 {}
C {lab_wire.sym} 1200 -280 0 0 {name=l33 sig_type=std_logic lab=iip}
C {lab_wire.sym} 1400 -240 0 0 {name=l34 sig_type=std_logic lab=iin}

N 2580 -900 2580 -790 {lab=vdda}
N 2580 -760 2590 -760 {lab=vdda}
N 2590 -760 2590 -800 {lab=vdda}
N 2590 -800 2580 -800 {lab=vdda}
N 2580 -730 2580 -620 {lab=sq}
N 2400 -620 2760 -620 {lab=sq}
N 2400 -620 2400 -550 {lab=sq}
N 2760 -620 2760 -550 {lab=sq}
N 2400 -520 2410 -520 {lab=sq}
N 2410 -520 2410 -560 {lab=sq}
N 2410 -560 2400 -560 {lab=sq}
N 2760 -520 2750 -520 {lab=sq}
N 2750 -520 2750 -560 {lab=sq}
N 2750 -560 2760 -560 {lab=sq}
N 2400 -490 2400 170 {lab=d1q}
N 2760 -490 2760 170 {lab=d2q}
N 2400 200 2410 200 {lab=vss}
N 2410 200 2410 240 {lab=vss}
N 2410 240 2400 240 {lab=vss}
N 2400 230 2400 760 {lab=vss}
N 2760 200 2750 200 {lab=vss}
N 2750 200 2750 240 {lab=vss}
N 2750 240 2760 240 {lab=vss}
N 2760 230 2760 760 {lab=vss}
N 2400 100 2660 100 {lab=d1q}
N 2660 100 2660 400 {lab=d1q}
N 2660 400 3280 400 {lab=d1q}
N 3280 400 3280 -20 {lab=d1q}
N 3280 -20 3560 -20 {lab=d1q}
N 2760 -60 3160 -60 {lab=d2q}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 -760 0 0 {name=MTQ l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -760 0 0 {name=l35 lab=ib}
T {quadrature tail, matched to MTI} 2600 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -520 0 0 {name=MQ1 l=8u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 -520 0 0 {name=l36 lab=ap}
T {quadrature pair, as MI1} 2420 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 -520 0 1 {name=MQ2 l=8u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2800 -520 0 1 {name=l37 lab=an}
T {quadrature pair, as MI1} 2560 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 200 0 0 {name=MSQ1 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 200 0 0 {name=l38 lab=cmqi}
T {sink half the tail before the chopper,
trimmed by the CM loop, 0.5% match} 2420 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 200 0 1 {name=MSQ2 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2800 200 0 1 {name=l39 lab=cmqi}
T {sink half the tail before the chopper,
trimmed by the CM loop, 0.5% match} 2790 260 0 0 0.2 0.2 {}
C {lab_wire.sym} 2660 -620 0 0 {name=l40 sig_type=std_logic lab=sq}
C {lab_wire.sym} 2960 400 0 0 {name=l41 sig_type=std_logic lab=d1q}
C {lab_wire.sym} 2860 -60 0 0 {name=l42 sig_type=std_logic lab=d2q}

N 2960 -130 2960 -60 {lab=d2q}
N 3160 -130 3160 -60 {lab=d2q}
N 3360 -130 3360 -20 {lab=d1q}
N 3560 -130 3560 -20 {lab=d1q}
N 2960 -190 2960 -280 {lab=iqp}
N 3560 -190 3560 -280 {lab=iqp}
N 3160 -190 3160 -240 {lab=iqn}
N 3360 -190 3360 -240 {lab=iqn}
N 2960 -160 2970 -160 {lab=vss}
N 2970 -160 2970 -120 {lab=vss}
N 2970 -120 3040 -120 {lab=vss}
N 3160 -160 3170 -160 {lab=vss}
N 3170 -160 3170 -120 {lab=vss}
N 3170 -120 3240 -120 {lab=vss}
N 3360 -160 3370 -160 {lab=vss}
N 3370 -160 3370 -120 {lab=vss}
N 3370 -120 3440 -120 {lab=vss}
N 3560 -160 3570 -160 {lab=vss}
N 3570 -160 3570 -120 {lab=vss}
N 3570 -120 3640 -120 {lab=vss}
N 2960 -280 4100 -280 {lab=iqp}
N 3160 -240 4100 -240 {lab=iqn}
N 3680 -200 3680 -240 {lab=iqn}
N 3680 -140 3680 760 {lab=vss}
N 3840 -200 3840 -280 {lab=iqp}
N 3840 -140 3840 760 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 -160 0 0 {name=MCQ1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -160 0 0 {name=l43 lab=q}
C {lab_pin.sym} 3040 -120 0 1 {name=l44 lab=vss}
T {chopper q straight} 2950 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 -160 0 0 {name=MCQ3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -160 0 0 {name=l45 lab=qn}
C {lab_pin.sym} 3240 -120 0 1 {name=l46 lab=vss}
T {chopper q crossed} 3150 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 -160 0 0 {name=MCQ2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 -160 0 0 {name=l47 lab=q}
C {lab_pin.sym} 3440 -120 0 1 {name=l48 lab=vss}
T {chopper q straight} 3350 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3540 -160 0 0 {name=MCQ4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 -160 0 0 {name=l49 lab=qn}
C {lab_pin.sym} 3640 -120 0 1 {name=l50 lab=vss}
T {chopper q crossed} 3550 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3680 -170 0 0 {name=CPIQN model=cparasitic C=10f spiceprefix=X}
T {output to the
quadrature integrator} 3690 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3840 -170 0 0 {name=CPIQP model=cparasitic C=10f spiceprefix=X}
T {output to the
quadrature integrator} 3850 -110 0 0 0.2 0.2 {}
C {lab_wire.sym} 3060 -280 0 0 {name=l51 sig_type=std_logic lab=iqp}
C {lab_wire.sym} 3260 -240 0 0 {name=l52 sig_type=std_logic lab=iqn}

v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rrl_sense: 1/190 attenuator, weak-inversion PMOS pairs, output choppers c and q, about 8 nS a pair; the integrators' input CM, against their output CM, trims the sinks ahead of the choppers} 0 -200 0 0 0.6 0.6 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vip}
C {ipin.sym} -400 720 0 0 {name=p19 lab=vin}
C {ipin.sym} -400 760 0 0 {name=p20 lab=vqp}
C {ipin.sym} -400 800 0 0 {name=p21 lab=vqn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=inp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=inn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=c}
C {ipin.sym} -400 280 0 0 {name=p8 lab=cn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=q}
C {ipin.sym} -400 360 0 0 {name=p10 lab=qn}
C {opin.sym} -400 400 0 0 {name=p11 lab=iip}
C {opin.sym} -400 440 0 0 {name=p12 lab=iin}
C {opin.sym} -400 480 0 0 {name=p13 lab=iqp}
C {opin.sym} -400 520 0 0 {name=p14 lab=iqn}
C {opin.sym} -400 560 0 0 {name=p15 lab=cmio}
C {ipin.sym} -400 600 0 0 {name=p16 lab=cmii}
C {opin.sym} -400 640 0 0 {name=p17 lab=cmqo}
C {ipin.sym} -400 680 0 0 {name=p18 lab=cmqi}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MREF l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=ib}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {reference diode, 5 uA from ib} 60 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 700 0 0 0 {name=RA1 w=0.5u l=31u model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 700 30 0 0 {name=l6 lab=ap}
T {1 MOhm arm: 0.9 uA at 1.8 V differential} 760 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1400 0 0 0 {name=RA2 w=0.5u l=3.3u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l7 lab=ap}
C {lab_pin.sym} 1400 30 0 0 {name=l8 lab=an}
T {10.5 kOhm: attenuation 1/190, +-9.5 mV at the pairs} 1460 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2100 0 0 0 {name=RA3 w=0.5u l=31u model=rhigh body=vss spiceprefix=X b=9 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l9 lab=an}
C {lab_pin.sym} 2100 30 0 0 {name=l10 lab=inn}
T {1 MOhm arm, matched to RA1} 2160 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 0 0 0 {name=MTI l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l11 lab=si}
C {lab_pin.sym} 2780 0 0 1 {name=l12 lab=ib}
C {lab_pin.sym} 2820 -30 0 0 {name=l13 lab=vdda}
C {lab_pin.sym} 2820 0 0 0 {name=l14 lab=vdda}
T {in-phase tail 0.3 uA, sets the loop's unity gain near 600 Hz at tt} 2860 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 0 0 0 {name=MTQ l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 30 0 0 {name=l15 lab=sq}
C {lab_pin.sym} 3480 0 0 1 {name=l16 lab=ib}
C {lab_pin.sym} 3520 -30 0 0 {name=l17 lab=vdda}
C {lab_pin.sym} 3520 0 0 0 {name=l18 lab=vdda}
T {quadrature tail, matched to MTI} 3560 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MTNI l=16u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=cmio}
C {lab_pin.sym} -20 300 0 1 {name=l20 lab=ib}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 20 300 0 0 {name=l22 lab=vdda}
T {fixed half of the sink diode's 0.3 uA} 60 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MNDI l=40u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l23 lab=cmio}
C {lab_pin.sym} 680 300 0 1 {name=l24 lab=cmio}
C {lab_pin.sym} 720 330 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 720 300 0 0 {name=l26 lab=vss}
T {in-phase sink diode, twice a sink} 760 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MTNQ l=16u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l103 lab=cmqo}
C {lab_pin.sym} -20 1500 0 1 {name=l104 lab=ib}
C {lab_pin.sym} 20 1470 0 0 {name=l105 lab=vdda}
C {lab_pin.sym} 20 1500 0 0 {name=l106 lab=vdda}
T {fixed half, as MTNI} 60 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1500 0 0 {name=MNDQ l=40u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=l107 lab=cmqo}
C {lab_pin.sym} 680 1500 0 1 {name=l108 lab=cmqo}
C {lab_pin.sym} 720 1530 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 720 1500 0 0 {name=l110 lab=vss}
T {quadrature sink diode, as MNDI} 760 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1500 0 0 {name=MHTI l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1530 0 0 {name=l111 lab=shi}
C {lab_pin.sym} 1380 1500 0 1 {name=l112 lab=ib}
C {lab_pin.sym} 1420 1470 0 0 {name=l113 lab=vdda}
C {lab_pin.sym} 1420 1500 0 0 {name=l114 lab=vdda}
T {in-phase CM amplifier tail 0.3 uA: trims each sink by -50% to +50%} 1460 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1500 0 0 {name=MHI1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2080 1500 0 1 {name=l116 lab=iip}
C {lab_pin.sym} 2120 1470 0 0 {name=l117 lab=shi}
C {lab_pin.sym} 2120 1500 0 0 {name=l118 lab=shi}
T {senses iip by its gate only: no current after the chopper} 2160 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1500 0 0 {name=MHI2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1530 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2780 1500 0 1 {name=l120 lab=iin}
C {lab_pin.sym} 2820 1470 0 0 {name=l121 lab=shi}
C {lab_pin.sym} 2820 1500 0 0 {name=l122 lab=shi}
T {senses iin, matched to MHI1} 2860 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 1500 0 0 {name=MHI3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1530 0 0 {name=l123 lab=cmio}
C {lab_pin.sym} 3480 1500 0 1 {name=l124 lab=vip}
C {lab_pin.sym} 3520 1470 0 0 {name=l125 lab=shi}
C {lab_pin.sym} 3520 1500 0 0 {name=l126 lab=shi}
T {senses the integrator output vip: the trim sets the input CM to the output CM, so it rests while the reset joins them} 3560 1440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MHTQ l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 0 {name=l127 lab=shq}
C {lab_pin.sym} -20 1800 0 1 {name=l128 lab=ib}
C {lab_pin.sym} 20 1770 0 0 {name=l129 lab=vdda}
C {lab_pin.sym} 20 1800 0 0 {name=l130 lab=vdda}
T {quadrature CM amplifier tail, as MHTI} 60 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1800 0 0 {name=MHQ1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1830 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 680 1800 0 1 {name=l132 lab=iqp}
C {lab_pin.sym} 720 1770 0 0 {name=l133 lab=shq}
C {lab_pin.sym} 720 1800 0 0 {name=l134 lab=shq}
T {senses iqp by its gate only} 760 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1800 0 0 {name=MHQ2 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1830 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1380 1800 0 1 {name=l136 lab=iqn}
C {lab_pin.sym} 1420 1770 0 0 {name=l137 lab=shq}
C {lab_pin.sym} 1420 1800 0 0 {name=l138 lab=shq}
T {senses iqn, matched to MHQ1} 1460 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1800 0 0 {name=MHQ3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1830 0 0 {name=l139 lab=cmqo}
C {lab_pin.sym} 2080 1800 0 1 {name=l140 lab=vqp}
C {lab_pin.sym} 2120 1770 0 0 {name=l141 lab=shq}
C {lab_pin.sym} 2120 1800 0 0 {name=l142 lab=shq}
T {senses vqp, as MHI3} 2160 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2100 0 0 {name=MHQ4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2130 0 0 {name=l147 lab=cmqo}
C {lab_pin.sym} 2080 2100 0 1 {name=l148 lab=vqn}
C {lab_pin.sym} 2120 2070 0 0 {name=l149 lab=shq}
C {lab_pin.sym} 2120 2100 0 0 {name=l150 lab=shq}
T {senses vqn, matched to MHQ3} 2160 2040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2100 0 0 {name=MHI4 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2130 0 0 {name=l151 lab=cmio}
C {lab_pin.sym} 1380 2100 0 1 {name=l152 lab=vin}
C {lab_pin.sym} 1420 2070 0 0 {name=l153 lab=shi}
C {lab_pin.sym} 1420 2100 0 0 {name=l154 lab=shi}
T {senses vin, matched to MHI3} 1460 2040 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1800 0 0 {name=CPCI model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 1770 0 0 {name=l143 lab=cmii}
C {lab_pin.sym} 2800 1830 0 0 {name=l144 lab=vss}
T {sink gate line, in-phase} 2860 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3500 1800 0 0 {name=CPCQ model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3500 1770 0 0 {name=l145 lab=cmqi}
C {lab_pin.sym} 3500 1830 0 0 {name=l146 lab=vss}
T {sink gate line, quadrature} 3560 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 300 0 0 {name=MI1 l=8u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 330 0 0 {name=l27 lab=d1i}
C {lab_pin.sym} 1380 300 0 1 {name=l28 lab=ap}
C {lab_pin.sym} 1420 270 0 0 {name=l29 lab=si}
C {lab_pin.sym} 1420 300 0 0 {name=l30 lab=si}
T {in-phase pair, weak inversion, 320 um2: 0.36 mV offset} 1460 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 300 0 0 {name=MI2 l=8u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l31 lab=d2i}
C {lab_pin.sym} 2080 300 0 1 {name=l32 lab=an}
C {lab_pin.sym} 2120 270 0 0 {name=l33 lab=si}
C {lab_pin.sym} 2120 300 0 0 {name=l34 lab=si}
T {in-phase pair, matched to MI1} 2160 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 300 0 0 {name=MQ1 l=8u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 330 0 0 {name=l35 lab=d1q}
C {lab_pin.sym} 2780 300 0 1 {name=l36 lab=ap}
C {lab_pin.sym} 2820 270 0 0 {name=l37 lab=sq}
C {lab_pin.sym} 2820 300 0 0 {name=l38 lab=sq}
T {quadrature pair, as MI1} 2860 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 300 0 0 {name=MQ2 l=8u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 330 0 0 {name=l39 lab=d2q}
C {lab_pin.sym} 3480 300 0 1 {name=l40 lab=an}
C {lab_pin.sym} 3520 270 0 0 {name=l41 lab=sq}
C {lab_pin.sym} 3520 300 0 0 {name=l42 lab=sq}
T {quadrature pair, as MI1} 3560 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MSI1 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l43 lab=d1i}
C {lab_pin.sym} -20 600 0 1 {name=l44 lab=cmii}
C {lab_pin.sym} 20 630 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l46 lab=vss}
T {sink half the tail before the chopper, trimmed by the CM loop, 0.5% match} 60 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 600 0 0 {name=MSI2 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l47 lab=d2i}
C {lab_pin.sym} 680 600 0 1 {name=l48 lab=cmii}
C {lab_pin.sym} 720 630 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 720 600 0 0 {name=l50 lab=vss}
T {sink half the tail before the chopper, trimmed by the CM loop, 0.5% match} 760 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MSQ1 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l51 lab=d1q}
C {lab_pin.sym} 1380 600 0 1 {name=l52 lab=cmqi}
C {lab_pin.sym} 1420 630 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1420 600 0 0 {name=l54 lab=vss}
T {sink half the tail before the chopper, trimmed by the CM loop, 0.5% match} 1460 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=MSQ2 l=40u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l55 lab=d2q}
C {lab_pin.sym} 2080 600 0 1 {name=l56 lab=cmqi}
C {lab_pin.sym} 2120 630 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2120 600 0 0 {name=l58 lab=vss}
T {sink half the tail before the chopper, trimmed by the CM loop, 0.5% match} 2160 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 600 0 0 {name=MCI1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l59 lab=iip}
C {lab_pin.sym} 2780 600 0 1 {name=l60 lab=c}
C {lab_pin.sym} 2820 630 0 0 {name=l61 lab=d2i}
C {lab_pin.sym} 2820 600 0 0 {name=l62 lab=vss}
T {chopper c straight, small for charge} 2860 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 600 0 0 {name=MCI2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 570 0 0 {name=l63 lab=iin}
C {lab_pin.sym} 3480 600 0 1 {name=l64 lab=c}
C {lab_pin.sym} 3520 630 0 0 {name=l65 lab=d1i}
C {lab_pin.sym} 3520 600 0 0 {name=l66 lab=vss}
T {chopper c straight} 3560 540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MCI3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l67 lab=iin}
C {lab_pin.sym} -20 900 0 1 {name=l68 lab=cn}
C {lab_pin.sym} 20 930 0 0 {name=l69 lab=d2i}
C {lab_pin.sym} 20 900 0 0 {name=l70 lab=vss}
T {chopper c crossed} 60 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 900 0 0 {name=MCI4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l71 lab=iip}
C {lab_pin.sym} 680 900 0 1 {name=l72 lab=cn}
C {lab_pin.sym} 720 930 0 0 {name=l73 lab=d1i}
C {lab_pin.sym} 720 900 0 0 {name=l74 lab=vss}
T {chopper c crossed} 760 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 900 0 0 {name=MCQ1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l75 lab=iqp}
C {lab_pin.sym} 1380 900 0 1 {name=l76 lab=q}
C {lab_pin.sym} 1420 930 0 0 {name=l77 lab=d2q}
C {lab_pin.sym} 1420 900 0 0 {name=l78 lab=vss}
T {chopper q straight} 1460 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 900 0 0 {name=MCQ2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l79 lab=iqn}
C {lab_pin.sym} 2080 900 0 1 {name=l80 lab=q}
C {lab_pin.sym} 2120 930 0 0 {name=l81 lab=d1q}
C {lab_pin.sym} 2120 900 0 0 {name=l82 lab=vss}
T {chopper q straight} 2160 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 900 0 0 {name=MCQ3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l83 lab=iqn}
C {lab_pin.sym} 2780 900 0 1 {name=l84 lab=qn}
C {lab_pin.sym} 2820 930 0 0 {name=l85 lab=d2q}
C {lab_pin.sym} 2820 900 0 0 {name=l86 lab=vss}
T {chopper q crossed} 2860 840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 900 0 0 {name=MCQ4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 870 0 0 {name=l87 lab=iqp}
C {lab_pin.sym} 3480 900 0 1 {name=l88 lab=qn}
C {lab_pin.sym} 3520 930 0 0 {name=l89 lab=d1q}
C {lab_pin.sym} 3520 900 0 0 {name=l90 lab=vss}
T {chopper q crossed} 3560 840 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CPAP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l91 lab=ap}
C {lab_pin.sym} 0 1230 0 0 {name=l92 lab=vss}
T {attenuator tap to the pairs} 60 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 700 1200 0 0 {name=CPAN model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 1170 0 0 {name=l93 lab=an}
C {lab_pin.sym} 700 1230 0 0 {name=l94 lab=vss}
T {attenuator tap to the pairs} 760 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1200 0 0 {name=CPIIP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l95 lab=iip}
C {lab_pin.sym} 1400 1230 0 0 {name=l96 lab=vss}
T {output to the in-phase integrator} 1460 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1200 0 0 {name=CPIIN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l97 lab=iin}
C {lab_pin.sym} 2100 1230 0 0 {name=l98 lab=vss}
T {output to the in-phase integrator} 2160 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 1200 0 0 {name=CPIQP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 1170 0 0 {name=l99 lab=iqp}
C {lab_pin.sym} 2800 1230 0 0 {name=l100 lab=vss}
T {output to the quadrature integrator} 2860 1140 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3500 1200 0 0 {name=CPIQN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3500 1170 0 0 {name=l101 lab=iqn}
C {lab_pin.sym} 3500 1230 0 0 {name=l102 lab=vss}
T {output to the quadrature integrator} 3560 1140 0 0 0.25 0.25 {}

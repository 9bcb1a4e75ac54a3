v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: reference mirrors and the VCM line} -200 -560 0 0 0.6 0.6 {}
T {reference and bias mirrors} -200 -60 0 0 0.4 0.4 {}
T {VCM buffer} 3700 -500 0 0 0.4 0.4 {}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=vdda}
C {iopin.sym} -200 400 0 1 {name=p2 lab=vss}
C {iopin.sym} -200 40 0 1 {name=p3 lab=iref}
C {opin.sym} 5320 80 0 0 {name=p4 lab=vcm}
C {iopin.sym} 580 120 0 0 {name=p5 lab=ib_spin}
C {iopin.sym} 960 120 0 0 {name=p6 lab=ib_s1}
C {iopin.sym} 1340 120 0 0 {name=p7 lab=ib_s2}
C {iopin.sym} 1720 120 0 0 {name=p8 lab=ib_sense}
C {iopin.sym} 2100 120 0 0 {name=p9 lab=ib_int_i}
C {iopin.sym} 2480 120 0 0 {name=p10 lab=ib_int_q}
C {iopin.sym} 2860 120 0 0 {name=p11 lab=ib_gm_i}
C {iopin.sym} 3240 120 0 0 {name=p12 lab=ib_gm_q}
N -200 -400 5320 -400 {lab=vdda}
N -200 400 5320 400 {lab=vss}

N -200 40 3360 40 {lab=iref}
N -60 240 -20 240 {lab=iref}
N -60 40 -60 240 {lab=iref}
N 20 40 20 210 {lab=iref}
N 20 240 20 270 {lab=vss}
N 20 270 20 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MNI l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA reference diode,
long for matching} 40 120 0 0 0.25 0.25 {}

N 320 240 360 240 {lab=iref}
N 320 40 320 240 {lab=iref}
N 400 210 400 120 {lab=ib_spin}
N 400 120 580 120 {lab=ib_spin}
N 520 210 520 120 {lab=ib_spin}
N 400 240 400 270 {lab=vss}
N 400 270 400 400 {lab=vss}
N 520 270 520 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 240 0 0 {name=MNSP l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA to spin} 340 60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 520 240 0 0 {name=CPSP model=cparasitic C=30f spiceprefix=X}
T {bias line to spin} 540 280 0 0 0.25 0.25 {}

N 700 240 740 240 {lab=iref}
N 700 40 700 240 {lab=iref}
N 780 210 780 120 {lab=ib_s1}
N 780 120 960 120 {lab=ib_s1}
N 900 210 900 120 {lab=ib_s1}
N 780 240 780 270 {lab=vss}
N 780 270 780 400 {lab=vss}
N 900 270 900 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 240 0 0 {name=MNS1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA to stage1} 720 60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 900 240 0 0 {name=CPS1 model=cparasitic C=30f spiceprefix=X}
T {bias line to stage1} 920 280 0 0 0.25 0.25 {}

N 1080 240 1120 240 {lab=iref}
N 1080 40 1080 240 {lab=iref}
N 1160 210 1160 120 {lab=ib_s2}
N 1160 120 1340 120 {lab=ib_s2}
N 1280 210 1280 120 {lab=ib_s2}
N 1160 240 1160 270 {lab=vss}
N 1160 270 1160 400 {lab=vss}
N 1280 270 1280 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 240 0 0 {name=MNS2 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {10 uA to stage2} 1100 60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1280 240 0 0 {name=CPS2 model=cparasitic C=30f spiceprefix=X}
T {bias line to stage2} 1300 280 0 0 0.25 0.25 {}

N 1460 240 1500 240 {lab=iref}
N 1460 40 1460 240 {lab=iref}
N 1540 210 1540 120 {lab=ib_sense}
N 1540 120 1720 120 {lab=ib_sense}
N 1660 210 1660 120 {lab=ib_sense}
N 1540 240 1540 270 {lab=vss}
N 1540 270 1540 400 {lab=vss}
N 1660 270 1660 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 240 0 0 {name=MNSE l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {5 uA to rrl_sense} 1480 60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 1660 240 0 0 {name=CPSE model=cparasitic C=30f spiceprefix=X}
T {bias line to
rrl_sense} 1680 280 0 0 0.25 0.25 {}

N 1840 240 1880 240 {lab=iref}
N 1840 40 1840 240 {lab=iref}
N 1920 210 1920 120 {lab=ib_int_i}
N 1920 120 2100 120 {lab=ib_int_i}
N 2040 210 2040 120 {lab=ib_int_i}
N 1920 240 1920 270 {lab=vss}
N 1920 270 1920 400 {lab=vss}
N 2040 270 2040 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 240 0 0 {name=MNII l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {5 uA to the in-phase
integrator} 1860 60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2040 240 0 0 {name=CPII model=cparasitic C=30f spiceprefix=X}
T {bias line to the
in-phase integrator} 2060 280 0 0 0.25 0.25 {}

N 2220 240 2260 240 {lab=iref}
N 2220 40 2220 240 {lab=iref}
N 2300 210 2300 120 {lab=ib_int_q}
N 2300 120 2480 120 {lab=ib_int_q}
N 2420 210 2420 120 {lab=ib_int_q}
N 2300 240 2300 270 {lab=vss}
N 2300 270 2300 400 {lab=vss}
N 2420 270 2420 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 240 0 0 {name=MNIQ l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {5 uA to the quadrature
integrator} 2240 60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2420 240 0 0 {name=CPIQ model=cparasitic C=30f spiceprefix=X}
T {bias line to the
quadrature integrator} 2440 280 0 0 0.25 0.25 {}

N 2600 240 2640 240 {lab=iref}
N 2600 40 2600 240 {lab=iref}
N 2680 210 2680 120 {lab=ib_gm_i}
N 2680 120 2860 120 {lab=ib_gm_i}
N 2800 210 2800 120 {lab=ib_gm_i}
N 2680 240 2680 270 {lab=vss}
N 2680 270 2680 400 {lab=vss}
N 2800 270 2800 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 240 0 0 {name=MNGI l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {5 uA to the in-phase
feedback gm} 2620 60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2800 240 0 0 {name=CPGI model=cparasitic C=30f spiceprefix=X}
T {bias line to the
in-phase feedback gm} 2820 280 0 0 0.25 0.25 {}

N 2980 240 3020 240 {lab=iref}
N 2980 40 2980 240 {lab=iref}
N 3060 210 3060 120 {lab=ib_gm_q}
N 3060 120 3240 120 {lab=ib_gm_q}
N 3180 210 3180 120 {lab=ib_gm_q}
N 3060 240 3060 270 {lab=vss}
N 3060 270 3060 400 {lab=vss}
N 3180 270 3180 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 240 0 0 {name=MNGQ l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {5 uA to the quadrature
feedback gm} 3000 60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3180 240 0 0 {name=CPGQ model=cparasitic C=30f spiceprefix=X}
T {bias line to the
quadrature feedback gm} 3200 280 0 0 0.25 0.25 {}

N 3360 240 3400 240 {lab=iref}
N 3360 40 3360 240 {lab=iref}
N 3440 210 3440 120 {lab=pv}
N 3440 120 3480 120 {lab=pv}
N 3440 240 3440 270 {lab=vss}
N 3440 270 3440 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3420 240 0 0 {name=MNV l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 120 0 1 {name=l1 sig_type=std_logic lab=pv}
T {2.5 uA for the VCM buffer} 3380 60 0 0 0.25 0.25 {}

N 3700 -400 3700 -330 {lab=vdda}
N 3700 -270 3700 -210 {lab=vdiv}
N 3700 -150 3700 400 {lab=vss}
N 3700 -240 3980 -240 {lab=vdiv}
N 3980 -240 3980 210 {lab=vdiv}
N 3980 -100 4100 -100 {lab=vdiv}
N 3980 270 3980 400 {lab=vss}
C {sg13g2_pr/rhigh.sym} 3700 -300 0 1 {name=RT w=0.5u l=292u model=rhigh body=vss spiceprefix=X b=9 m=1}
T {upper divider arm, 0.79 MOhm,
same width and bends as RB} 3720 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3700 -180 0 1 {name=RB w=0.5u l=190u model=rhigh body=vss spiceprefix=X b=9 m=1}
T {lower arm: vcm = 0.394 vdda,
a ratio that tracks
no absolute resistance} 3720 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 3980 240 0 0 {name=CPDV model=cparasitic C=20f spiceprefix=X}
T {divider tap} 4000 280 0 0 0.25 0.25 {}
C {lab_wire.sym} 4060 -100 0 0 {name=l3 sig_type=std_logic lab=vdiv}

N 4040 -400 4040 -330 {lab=vdda}
N 4040 -300 4040 -330 {lab=vdda}
N 4040 -270 4040 -220 {lab=pv}
N 4040 -220 4120 -220 {lab=pv}
N 4120 -220 4120 -300 {lab=pv}
N 4080 -300 4260 -300 {lab=pv}
N 4040 -220 4040 -180 {lab=pv}
C {sg13g2_pr/sg13_hv_pmos.sym} 4060 -300 0 1 {name=MPV l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4040 -180 0 1 {name=l2 sig_type=std_logic lab=pv}
T {mirror diode} 4140 -270 0 0 0.25 0.25 {}
N 4300 -400 4300 -330 {lab=vdda}
N 4300 -300 4300 -330 {lab=vdda}
N 4300 -270 4300 -200 {lab=vt}
C {sg13g2_pr/sg13_hv_pmos.sym} 4280 -300 0 0 {name=MPT l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {buffer tail 2.5 uA} 4380 -330 0 0 0.25 0.25 {}

N 4140 -200 4460 -200 {lab=vt}
N 4140 -200 4140 -130 {lab=vt}
N 4140 -100 4140 -130 {lab=vt}
N 4140 -70 4140 210 {lab=da}
N 4460 -200 4460 -130 {lab=vt}
N 4460 -100 4460 -130 {lab=vt}
N 4460 -70 4460 210 {lab=vcm}
N 4500 -100 4540 -100 {lab=vcm}
N 4540 -100 4540 80 {lab=vcm}
N 4460 80 5320 80 {lab=vcm}
C {sg13g2_pr/sg13_hv_pmos.sym} 4120 -100 0 0 {name=MPA l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower pair, PMOS
for headroom at 3.0 V} 4200 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4480 -100 0 1 {name=MPB l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {follower pair,
matched to MPA} 4560 -120 0 0 0.25 0.25 {}
C {lab_wire.sym} 4220 -200 0 0 {name=l4 sig_type=std_logic lab=vt}

N 4180 240 4420 240 {lab=da}
N 4220 240 4220 160 {lab=da}
N 4220 160 4140 160 {lab=da}
N 4140 240 4140 270 {lab=vss}
N 4140 270 4140 400 {lab=vss}
N 4460 240 4460 270 {lab=vss}
N 4460 270 4460 400 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 240 0 1 {name=MNA l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {load mirror diode} 4160 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4440 240 0 0 {name=MNB l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {load mirror,
drives vcm} 4480 300 0 0 0.25 0.25 {}
C {lab_wire.sym} 4320 240 0 0 {name=l5 sig_type=std_logic lab=da}

N 4860 80 4860 210 {lab=vcm}
N 4860 270 4860 400 {lab=vss}
N 5120 80 5120 210 {lab=vcm}
N 5120 270 5120 400 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4860 240 0 0 {name=CV model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
T {5 pF holds vcm against
switch kicks and sets the
buffer's dominant pole} 4880 290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 5120 240 0 0 {name=CPV model=cparasitic C=100f spiceprefix=X}
T {vcm runs to
every block} 5140 290 0 0 0.25 0.25 {}

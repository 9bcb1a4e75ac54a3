v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv_hv: 3.3 V complement of one control, after its level shifter} -120 -300 0 0 0.5 0.5 {}
N 220 -240 220 -130 {lab=vdda}
N 220 -100 280 -100 {lab=vdda}
N 280 -100 280 -180 {lab=vdda}
N 280 -180 220 -180 {lab=vdda}
N 220 130 220 240 {lab=vss}
N 220 100 280 100 {lab=vss}
N 280 100 280 180 {lab=vss}
N 280 180 220 180 {lab=vss}
N 220 -70 220 0 {lab=out}
N 220 0 220 70 {lab=out}
N 220 0 400 0 {lab=out}
N 40 0 140 0 {lab=in}
N 140 0 140 -100 {lab=in}
N 140 -100 180 -100 {lab=in}
N 140 0 140 100 {lab=in}
N 140 100 180 100 {lab=in}
C {iopin.sym} 220 -240 3 0 {name=p1 lab=vdda}
C {iopin.sym} 220 240 1 0 {name=p2 lab=vss}
C {ipin.sym} 40 0 0 0 {name=p3 lab=in}
C {opin.sym} 400 0 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {twice the NMOS width for equal edges; drives a few switch gates in ns} 300 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {shortest 3.3 V channel, the inverter must not slow the chopper edges} 300 120 0 0 0.25 0.25 {}

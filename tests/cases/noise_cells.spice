* leaves of the noise grouping case, each device on the nets it has in the channel

.subckt plate a b c d hall noisy=1
rab a b 3.3k noisy={noisy}
rbc b c 3.3k noisy={noisy}
.ends plate

.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
.ends sg13g2_buf_1

.subckt ctrl vdda vss vddd c h_c
xbuf_c l_c c vddd vss sg13g2_buf_1
.ends ctrl

.subckt bias vdda vss iref vcm ib_spin ib_s1 ib_s2 ib_sense ib_int_i ib_int_q ib_gm_i ib_gm_q
XMNI iref iref vss vss sg13_hv_nmos w=4u l=4u ng=1 m=1
XMNS1 ib_s1 iref vss vss sg13_hv_nmos w=4u l=4u ng=1 m=1
XRV vcm vss vss rhigh w=2u l=190u m=1 b=0
.ends

.subckt spin vdda vss ib plate_a plate_b plate_c plate_d inp inn b1 b2 b3 b4 r1 r2 r3 r4
XMPO xo nb vdda vdda sg13_hv_pmos w=160u l=2u ng=20 m=1
XRB nb ib vss rhigh w=1u l=29u m=1 b=0
XMR1B plate_b r1 inp vss sg13_hv_nmos w=16u l=0.45u ng=4 m=1
XMR1D plate_d r1 inn vss sg13_hv_nmos w=16u l=0.45u ng=4 m=1
.ends

.subckt stage1 vdda vss ib vcm inp inn outp outn o1p o1n vg2 ifip ifin gip gin gqp gqn ib_gm_i ib_gm_q
+ c cn c2 c2n fa fan fb fbn en enn tie cmo cmi
XCIN1A inp g1 cap_cmim w=66.6u l=66.6u m=1
XCIN2A inn g2 cap_cmim w=66.6u l=66.6u m=1
XCFB1 k1 g1 cap_cmim w=5.15u l=5.15u m=1
XMFA1N outn fa k1 vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XMT1 g1 tie vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMR1A r1 r1 g1 vdda sg13_hv_pmos w=0.5u l=4u ng=1 m=1
XMR1B r1 r1 k1 vdda sg13_hv_pmos w=0.5u l=4u ng=1 m=1
XMP1A ifip g1 ts vdda sg13_hv_pmos w=500u l=2u ng=50 m=1
XMP2A ifin g2 ts vdda sg13_hv_pmos w=500u l=2u ng=50 m=1
XMPT ts ib vdda vdda sg13_hv_pmos w=200u l=2u ng=10 m=1
XMNB vbn vbn vss vss sg13_hv_nmos w=12.6u l=16u ng=1 m=1
XMNS1 ifip vbn vss vss sg13_hv_nmos w=82u l=16u ng=6 m=1
XMNS2 ifin vbn vss vss sg13_hv_nmos w=82u l=16u ng=6 m=1
XMD1 ifip c hn vss sg13_hv_nmos w=4u l=0.45u ng=1 m=1
XMQ1 ifqp c2 ifip vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMCN1 o1n vcn hn vss sg13_hv_nmos w=10u l=1u ng=2 m=1
XMS1 u1 cmi vdda vdda sg13_hv_pmos w=12u l=12u ng=1 m=1
XMU1 u1 cn wn vdda sg13_hv_pmos w=8u l=0.45u ng=1 m=1
XMCP1 o1n vcp wn vdda sg13_hv_pmos w=20u l=1u ng=2 m=1
XMCA1 cx o1p ca vdda sg13_hv_pmos w=10u l=1u ng=1 m=1
XMREFI ib_gm_i ib_gm_i vdda vdda sg13_hv_pmos w=4u l=4u ng=1 m=1
XMTAI sai ib_gm_i vdda vdda sg13_hv_pmos w=2.8u l=4u ng=1 m=1
XMAI dai gin sai sai sg13_hv_pmos w=40u l=1u ng=4 m=1
XRDEGI sai sbi vss rppd w=0.5u l=84u m=1 b=9
XMSAPI ifin en dai vss sg13_hv_nmos w=2u l=0.5u ng=1 m=1
XMND dump dump vss vss sg13_hv_nmos w=20u l=1u ng=2 m=1
.ends

.subckt stage2 vdda vss ib vcm inp inn outp outn vg2 cm cmin
XMNA outn inp vss vss sg13_hv_nmos w=8u l=2u ng=2 m=1
XRZA inp za vss rppd w=1u l=30u m=1 b=0
.ends

.subckt rrl_sense vdda vss ib vcm inp inn c cn q qn iip iin iqp iqn
XMI1 d1i ap si si sg13_hv_pmos w=40u l=8u ng=4 m=1
XMCI1 iip c d2i vss sg13_hv_nmos w=1u l=0.5u ng=1 m=1
.ends

.subckt rrl_int vdda vss ib vcm inp inn outp outn rst
XMIP f1 inp tail tail sg13_hv_pmos w=20u l=2u ng=2 m=1
.ends

.subckt analog vdda vss iref plate_a plate_b plate_c plate_d outp outn h_c
xbias vdda vss iref vcm ib_spin ib_s1 ib_s2 ib_sense ib_int_i ib_int_q ib_gm_i ib_gm_q bias
xspin vdda vss ib_spin plate_a plate_b plate_c plate_d inp inn h_b1 h_b2 h_b3 h_b4 h_r1 h_r2 h_r3 h_r4 spin
xstage1 vdda vss ib_s1 vcm inp inn outp outn o1p o1n vg2 ifip ifin vip vin vqp vqn ib_gm_i ib_gm_q
+ h_c h_cn h_c2 h_c2n h_fa h_fan h_fb h_fbn h_en h_enn h_tie cm1 cm1 stage1
xstage2 vdda vss ib_s2 vcm o1p o1n outp outn vg2 cm2 cm2 stage2
xsense vdda vss ib_sense vcm outp outn h_c h_cn h_q h_qn iip iin iqp iqn rrl_sense
xint_i vdda vss ib_int_i vcm iip iin vip vin h_rst rrl_int
.ends analog

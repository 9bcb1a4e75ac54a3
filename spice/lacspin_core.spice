* lacspin channel above the leaves: the analog part, its control drivers, and the core that joins them

* analog part; the loop-test joins (fbp/fbn, cm1o/cm1i, cm2o/cm2i, gip/gin, gqp/gqn, rst_q) meet in lacspin_core
.subckt lacspin_analog vdda vss iref plate_a plate_b plate_c plate_d outp outn
+ fbp fbn cm1o cm1i cm2o cm2i vip vin gip gin vqp vqn gqp gqn
+ h_b1 h_b2 h_b3 h_b4 h_r1 h_r2 h_r3 h_r4 h_c h_cn h_q h_qn h_c2 h_c2n h_fa h_fan h_fb h_fbn h_tie h_irst h_rst_q h_en h_enn

* bias and plate drive
xbias vdda vss iref vcm ib_spin ib_s1 ib_s2 ib_sense ib_int_i ib_int_q ib_gm_i ib_gm_q bias
xspin vdda vss ib_spin plate_a plate_b plate_c plate_d inp inn h_b1 h_b2 h_b3 h_b4 h_r1 h_r2 h_r3 h_r4 spin

* amplifier
xstage1 vdda vss ib_s1 vcm inp inn fbp fbn o1p o1n vg2 ifip ifin gip gin gqp gqn ib_gm_i ib_gm_q
+ h_c h_cn h_c2 h_c2n h_fa h_fan h_fb h_fbn h_en h_enn h_tie cm1o cm1i stage1
xstage2 vdda vss ib_s2 vcm o1p o1n outp outn vg2 cm2o cm2i stage2

* ripple reduction loop
xsense vdda vss ib_sense vip vin vqp vqn outp outn h_c h_cn h_q h_qn iip iin iqp iqn scm_i scm_i scm_q scm_q rrl_sense
xint_i vdda vss ib_int_i vcm iip iin vip vin h_irst vip vin icm_i icm_i rrl_int
xint_q vdda vss ib_int_q vcm iqp iqn vqp vqn h_rst_q vqp vqn icm_q icm_q rrl_int
.ends lacspin_analog

* control drivers: standard-cell buffer, then level shifter to vdda; complements at 3.3 V
.subckt lacspin_ctrl vdda vss vddd b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en
+ h_b1 h_b2 h_b3 h_b4 h_r1 h_r2 h_r3 h_r4 h_c h_cn h_q h_qn h_c2 h_c2n h_fa h_fan h_fb h_fbn h_tie h_en h_enn
xbuf_b1 l_b1 b1 vddd vss sg13g2_buf_1
xls_b1 vddd vdda vss l_b1 h_b1 sg13g2_LevelUp
xbuf_b2 l_b2 b2 vddd vss sg13g2_buf_1
xls_b2 vddd vdda vss l_b2 h_b2 sg13g2_LevelUp
xbuf_b3 l_b3 b3 vddd vss sg13g2_buf_1
xls_b3 vddd vdda vss l_b3 h_b3 sg13g2_LevelUp
xbuf_b4 l_b4 b4 vddd vss sg13g2_buf_1
xls_b4 vddd vdda vss l_b4 h_b4 sg13g2_LevelUp
xbuf_r1 l_r1 r1 vddd vss sg13g2_buf_1
xls_r1 vddd vdda vss l_r1 h_r1 sg13g2_LevelUp
xbuf_r2 l_r2 r2 vddd vss sg13g2_buf_1
xls_r2 vddd vdda vss l_r2 h_r2 sg13g2_LevelUp
xbuf_r3 l_r3 r3 vddd vss sg13g2_buf_1
xls_r3 vddd vdda vss l_r3 h_r3 sg13g2_LevelUp
xbuf_r4 l_r4 r4 vddd vss sg13g2_buf_1
xls_r4 vddd vdda vss l_r4 h_r4 sg13g2_LevelUp
xbuf_c l_c c vddd vss sg13g2_buf_1
xls_c vddd vdda vss l_c h_c sg13g2_LevelUp
xbuf_q l_q q vddd vss sg13g2_buf_1
xls_q vddd vdda vss l_q h_q sg13g2_LevelUp
xbuf_c2 l_c2 c2 vddd vss sg13g2_buf_1
xls_c2 vddd vdda vss l_c2 h_c2 sg13g2_LevelUp
xbuf_fa l_fa fa vddd vss sg13g2_buf_1
xls_fa vddd vdda vss l_fa h_fa sg13g2_LevelUp
xbuf_fb l_fb fb vddd vss sg13g2_buf_1
xls_fb vddd vdda vss l_fb h_fb sg13g2_LevelUp
xbuf_tie l_tie tie vddd vss sg13g2_buf_1
xls_tie vddd vdda vss l_tie h_tie sg13g2_LevelUp
xbuf_en l_en en vddd vss sg13g2_buf_1
xls_en vddd vdda vss l_en h_en sg13g2_LevelUp

* complements
xinv_c vdda vss h_c h_cn inv_hv
xinv_q vdda vss h_q h_qn inv_hv
xinv_c2 vdda vss h_c2 h_c2n inv_hv
xinv_fa vdda vss h_fa h_fan inv_hv
xinv_fb vdda vss h_fb h_fbn inv_hv
xinv_en vdda vss h_en h_enn inv_hv
.ends lacspin_ctrl

* core: controls at vddd logic levels, every loop closed; both integrators reset while the loop is disabled
.subckt lacspin_core vdda vss vddd iref plate_a plate_b plate_c plate_d outp outn
+ b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en
xctrl vdda vss vddd b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en
+ h_b1 h_b2 h_b3 h_b4 h_r1 h_r2 h_r3 h_r4 h_c h_cn h_q h_qn h_c2 h_c2n h_fa h_fan h_fb h_fbn h_tie h_en h_enn lacspin_ctrl
xanalog vdda vss iref plate_a plate_b plate_c plate_d outp outn
+ outp outn cm1 cm1 cm2 cm2 vip vin vip vin vqp vqn vqp vqn
+ h_b1 h_b2 h_b3 h_b4 h_r1 h_r2 h_r3 h_r4 h_c h_cn h_q h_qn h_c2 h_c2n h_fa h_fan h_fb h_fbn h_tie h_enn h_enn h_en h_enn lacspin_analog
.ends lacspin_core

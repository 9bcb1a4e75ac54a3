* lacspin: the channel core run by its sequencer, which Icarus simulates through d_cosim
.subckt lacspin vdda vss vddd iref clk rst_n rrl_en plate_a plate_b plate_c plate_d outp outn
+ vvp="build/rtl/lacspin_seq_cosim.vvp"
xseq vddd vss clk rst_n rrl_en b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en
+ lacspin_seq_cosim vddd={vddd} vvp={vvp}
xcore vdda vss vddd iref plate_a plate_b plate_c plate_d outp outn
+ b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en lacspin_core
.ends lacspin

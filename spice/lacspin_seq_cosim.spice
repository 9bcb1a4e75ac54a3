* lacspin_seq in Icarus through d_cosim, with vddd logic levels at its pins
* The vvp is built from the project root with
*   iverilog -g2012 -o build/rtl/lacspin_seq_cosim.vvp rtl/lacspin_seq_cosim.sv rtl/lacspin_seq.sv
* and found through vvp, whose default holds $ROOT for the signoff runs. A hand run passes vvp="PATH".
* ngspice lowers the case of the path, so it must have no capitals.
.subckt lacspin_seq_cosim vddd vss clk rst_n rrl_en b1 b2 b3 b4 r1 r2 r3 r4 c q c2 fa fb tie en
+ vddd=1.2 vvp="$ROOT/build/rtl/lacspin_seq_cosim.vvp"

.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p
.model seq_logic d_cosim simulation="ivlng" sim_args=[{vvp}] delay=10p
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2n t_fall=0.2n input_load=1f

* inputs in the order of seq_in[2:0]
Ain [%vd(clk vss) %vd(rst_n vss) %vd(rrl_en vss)] [clk_d rst_n_d rrl_en_d] seq_in

Aseq [clk_d rst_n_d rrl_en_d]
+ [b1_d b2_d b3_d b4_d r1_d r2_d r3_d r4_d c_d q_d c2_d fa_d fb_d tie_d en_d]
+ seq_logic

* outputs in the order of seq_out[14:0]
Aout [b1_d b2_d b3_d b4_d r1_d r2_d r3_d r4_d c_d q_d c2_d fa_d fb_d tie_d en_d]
+ [%vd(b1 vss) %vd(b2 vss) %vd(b3 vss) %vd(b4 vss) %vd(r1 vss) %vd(r2 vss) %vd(r3 vss) %vd(r4 vss)
+ %vd(c vss) %vd(q vss) %vd(c2 vss) %vd(fa vss) %vd(fb vss) %vd(tie vss) %vd(en vss)]
+ seq_out
.ends lacspin_seq_cosim

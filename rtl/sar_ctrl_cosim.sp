* SAR logic cosimulation wrapper

.subckt sar_logic clk trk rst_n done idle tmo1 dec1 dec2 dec3 dec4 dec5 dec6 dec7 rdy1 rdy2 rdy3
+ rdy4 rdy5 rdy6 rdy7 en1 c2 g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6
+ g3_0 g3_1 g3_2 g3_3 g3_4 g3_5 g3_6 g4_0 g4_1 g4_2 g4_3 g4_4 g4_5 g4_6 g5_0 g5_1 g5_2 g5_3 g5_4
+ g5_5 g5_6 g6_0 g6_1 g6_2 g6_3 g6_4 g6_5 g6_6 g7_0 g7_1 g7_2 g7_3 g7_4 g7_5 g7_6 bu code0 code1
+ code2 code3 code4 code5 valid vdd params: c2_lead=0

* Load each input with its estimated pin and wire capacitance
cl_clk clk 0 2f
cl_trk trk 0 2f
cl_rst_n rst_n 0 2f
cl_done done 0 2f
cl_idle idle 0 2f
cl_tmo1 tmo1 0 2f
cl_dec1 dec1 0 2f
cl_dec2 dec2 0 2f
cl_dec3 dec3 0 2f
cl_dec4 dec4 0 2f
cl_dec5 dec5 0 2f
cl_dec6 dec6 0 2f
cl_dec7 dec7 0 2f
cl_rdy1 rdy1 0 2f
cl_rdy2 rdy2 0 2f
cl_rdy3 rdy3 0 2f
cl_rdy4 rdy4 0 2f
cl_rdy5 rdy5 0 2f
cl_rdy6 rdy6 0 2f
cl_rdy7 rdy7 0 2f

* Bridge the inputs at vdd/2
abridge_in [clk trk rst_n done idle tmo1 dec1 dec2 dec3 dec4 dec5 dec6 dec7 rdy1 rdy2 rdy3 rdy4 rdy5
+ rdy6 rdy7]
+ [d_clk d_trk d_rst_n d_done d_idle d_tmo1 d_dec1 d_dec2 d_dec3 d_dec4 d_dec5 d_dec6 d_dec7 d_rdy1
+ d_rdy2 d_rdy3 d_rdy4 d_rdy5 d_rdy6 d_rdy7] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* Run the controller
* The model takes its pins most significant bit first:
*   in[19:13]    rdy7 .. rdy1
*   in[12:6]     dec7 .. dec1
*   in[5:0]      tmo1 idle done rst_n trk clk
*   out1[29:0]   g7_6 .. g7_0 g6_6 .. g6_0 g5_6 .. g5_0 g4_6 .. g4_0 c2 en1
*   out0[28:0]   g3_6 .. g3_0 g2_6 .. g2_0 g1_6 .. g1_0 bu valid code5 .. code0
alogic [d_rdy7 d_rdy6 d_rdy5 d_rdy4 d_rdy3 d_rdy2 d_rdy1 d_dec7 d_dec6 d_dec5 d_dec4 d_dec3 d_dec2
+ d_dec1 d_tmo1 d_idle d_done d_rst_n d_trk d_clk]
+ [q_g7_6 q_g7_5 q_g7_4 q_g7_3 q_g7_2 q_g7_1 q_g7_0 q_g6_6 q_g6_5 q_g6_4 q_g6_3 q_g6_2 q_g6_1 q_g6_0
+ q_g5_6 q_g5_5 q_g5_4 q_g5_3 q_g5_2 q_g5_1 q_g5_0 q_g4_6 q_g4_5 q_g4_4 q_g4_3 q_g4_2 q_g4_1 q_g4_0
+ q_c2 q_en1 q_g3_6 q_g3_5 q_g3_4 q_g3_3 q_g3_2 q_g3_1 q_g3_0 q_g2_6 q_g2_5 q_g2_4 q_g2_3 q_g2_2
+ q_g2_1 q_g2_0 q_g1_6 q_g1_5 q_g1_4 q_g1_3 q_g1_2 q_g1_1 q_g1_0 q_bu q_valid q_code5 q_code4
+ q_code3 q_code2 q_code1 q_code0] logic_model
.model logic_model d_cosim(simulation="$ROOT/build/cosim/sar_ctrl.so" delay=1e-12)

* Delay every output by tseq
* Every output leaves a register. Each buffer is 17 ps short of tseq, because the bridges,
* the model and half of the 30 ps output edge make up the rest at the vdd/2 crossing.
* c2_lead brings c2 forward against the bits, as the output skew of the routed logic can.
adelay_en1 q_en1 r_en1 register_delay
adelay_c2 q_c2 r_c2 c2_delay
adelay_g1_0 q_g1_0 r_g1_0 register_delay
adelay_g1_1 q_g1_1 r_g1_1 register_delay
adelay_g1_2 q_g1_2 r_g1_2 register_delay
adelay_g1_3 q_g1_3 r_g1_3 register_delay
adelay_g1_4 q_g1_4 r_g1_4 register_delay
adelay_g1_5 q_g1_5 r_g1_5 register_delay
adelay_g1_6 q_g1_6 r_g1_6 register_delay
adelay_g2_0 q_g2_0 r_g2_0 register_delay
adelay_g2_1 q_g2_1 r_g2_1 register_delay
adelay_g2_2 q_g2_2 r_g2_2 register_delay
adelay_g2_3 q_g2_3 r_g2_3 register_delay
adelay_g2_4 q_g2_4 r_g2_4 register_delay
adelay_g2_5 q_g2_5 r_g2_5 register_delay
adelay_g2_6 q_g2_6 r_g2_6 register_delay
adelay_g3_0 q_g3_0 r_g3_0 register_delay
adelay_g3_1 q_g3_1 r_g3_1 register_delay
adelay_g3_2 q_g3_2 r_g3_2 register_delay
adelay_g3_3 q_g3_3 r_g3_3 register_delay
adelay_g3_4 q_g3_4 r_g3_4 register_delay
adelay_g3_5 q_g3_5 r_g3_5 register_delay
adelay_g3_6 q_g3_6 r_g3_6 register_delay
adelay_g4_0 q_g4_0 r_g4_0 register_delay
adelay_g4_1 q_g4_1 r_g4_1 register_delay
adelay_g4_2 q_g4_2 r_g4_2 register_delay
adelay_g4_3 q_g4_3 r_g4_3 register_delay
adelay_g4_4 q_g4_4 r_g4_4 register_delay
adelay_g4_5 q_g4_5 r_g4_5 register_delay
adelay_g4_6 q_g4_6 r_g4_6 register_delay
adelay_g5_0 q_g5_0 r_g5_0 register_delay
adelay_g5_1 q_g5_1 r_g5_1 register_delay
adelay_g5_2 q_g5_2 r_g5_2 register_delay
adelay_g5_3 q_g5_3 r_g5_3 register_delay
adelay_g5_4 q_g5_4 r_g5_4 register_delay
adelay_g5_5 q_g5_5 r_g5_5 register_delay
adelay_g5_6 q_g5_6 r_g5_6 register_delay
adelay_g6_0 q_g6_0 r_g6_0 register_delay
adelay_g6_1 q_g6_1 r_g6_1 register_delay
adelay_g6_2 q_g6_2 r_g6_2 register_delay
adelay_g6_3 q_g6_3 r_g6_3 register_delay
adelay_g6_4 q_g6_4 r_g6_4 register_delay
adelay_g6_5 q_g6_5 r_g6_5 register_delay
adelay_g6_6 q_g6_6 r_g6_6 register_delay
adelay_g7_0 q_g7_0 r_g7_0 register_delay
adelay_g7_1 q_g7_1 r_g7_1 register_delay
adelay_g7_2 q_g7_2 r_g7_2 register_delay
adelay_g7_3 q_g7_3 r_g7_3 register_delay
adelay_g7_4 q_g7_4 r_g7_4 register_delay
adelay_g7_5 q_g7_5 r_g7_5 register_delay
adelay_g7_6 q_g7_6 r_g7_6 register_delay
adelay_bu q_bu r_bu register_delay
adelay_code0 q_code0 r_code0 register_delay
adelay_code1 q_code1 r_code1 register_delay
adelay_code2 q_code2 r_code2 register_delay
adelay_code3 q_code3 r_code3 register_delay
adelay_code4 q_code4 r_code4 register_delay
adelay_code5 q_code5 r_code5 register_delay
adelay_valid q_valid r_valid register_delay
.model register_delay d_buffer(rise_delay={tseq-17e-12} fall_delay={tseq-17e-12})
.model c2_delay d_buffer(rise_delay={max(tseq-17e-12-c2_lead, 1e-12)} fall_delay={max(tseq-17e-12-c2_lead, 1e-12)})

* Bridge the outputs back to 0 and vdd
abridge_out [r_en1 r_c2 r_g1_0 r_g1_1 r_g1_2 r_g1_3 r_g1_4 r_g1_5 r_g1_6 r_g2_0 r_g2_1 r_g2_2 r_g2_3
+ r_g2_4 r_g2_5 r_g2_6 r_g3_0 r_g3_1 r_g3_2 r_g3_3 r_g3_4 r_g3_5 r_g3_6 r_g4_0 r_g4_1 r_g4_2 r_g4_3
+ r_g4_4 r_g4_5 r_g4_6 r_g5_0 r_g5_1 r_g5_2 r_g5_3 r_g5_4 r_g5_5 r_g5_6 r_g6_0 r_g6_1 r_g6_2 r_g6_3
+ r_g6_4 r_g6_5 r_g6_6 r_g7_0 r_g7_1 r_g7_2 r_g7_3 r_g7_4 r_g7_5 r_g7_6 r_bu r_code0 r_code1 r_code2
+ r_code3 r_code4 r_code5 r_valid]
+ [en1 c2 g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6 g3_0 g3_1 g3_2 g3_3
+ g3_4 g3_5 g3_6 g4_0 g4_1 g4_2 g4_3 g4_4 g4_5 g4_6 g5_0 g5_1 g5_2 g5_3 g5_4 g5_5 g5_6 g6_0 g6_1
+ g6_2 g6_3 g6_4 g6_5 g6_6 g7_0 g7_1 g7_2 g7_3 g7_4 g7_5 g7_6 bu code0 code1 code2 code3 code4 code5
+ valid] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30e-12 t_fall=30e-12)

.ends

* SAR logic cosimulation wrapper

.subckt sar_logic clk rst_n done idle tmo1 outn1 outn2 outn3 outn4 outn5 outn6 outn7 rdy1 rdy2 rdy3
+ rdy4 rdy5 rdy6 rdy7 en1 c2 b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b1_7 b1_8 b1_9 b1_10 b1_11 b1_12
+ b1_13 b1_14 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 b2_7 b2_8 b2_9 b2_10 b2_11 b2_12 b2_13 b2_14 b3_0
+ b3_1 b3_2 b3_3 b3_4 b3_5 b3_6 b3_7 b3_8 b3_9 b3_10 b3_11 b3_12 b3_13 b3_14 b4_0 b4_1 b4_2 b4_3
+ b4_4 b4_5 b4_6 b4_7 b4_8 b4_9 b4_10 b4_11 b4_12 b4_13 b4_14 b5_0 b5_1 b5_2 b5_3 b5_4 b5_5 b5_6
+ b5_7 b5_8 b5_9 b5_10 b5_11 b5_12 b5_13 b5_14 b6_0 b6_1 b6_2 b6_3 b6_4 b6_5 b6_6 b6_7 b6_8 b6_9
+ b6_10 b6_11 b6_12 b6_13 b6_14 b7_0 b7_1 b7_2 b7_3 b7_4 b7_5 b7_6 b7_7 b7_8 b7_9 b7_10 b7_11 b7_12
+ b7_13 b7_14 code0 code1 code2 code3 code4 code5 valid vdd

* Load each input with its estimated pin and wire capacitance
cl_clk clk 0 2f
cl_rst_n rst_n 0 2f
cl_done done 0 2f
cl_idle idle 0 2f
cl_tmo1 tmo1 0 2f
cl_outn1 outn1 0 2f
cl_outn2 outn2 0 2f
cl_outn3 outn3 0 2f
cl_outn4 outn4 0 2f
cl_outn5 outn5 0 2f
cl_outn6 outn6 0 2f
cl_outn7 outn7 0 2f
cl_rdy1 rdy1 0 2f
cl_rdy2 rdy2 0 2f
cl_rdy3 rdy3 0 2f
cl_rdy4 rdy4 0 2f
cl_rdy5 rdy5 0 2f
cl_rdy6 rdy6 0 2f
cl_rdy7 rdy7 0 2f

* Bridge the inputs at vdd/2
abridge_in [clk rst_n done idle tmo1 outn1 outn2 outn3 outn4 outn5 outn6 outn7 rdy1 rdy2 rdy3 rdy4
+ rdy5 rdy6 rdy7] [d_clk d_rst_n d_done d_idle d_tmo1 d_outn1 d_outn2 d_outn3 d_outn4 d_outn5
+ d_outn6 d_outn7 d_rdy1 d_rdy2 d_rdy3 d_rdy4 d_rdy5 d_rdy6 d_rdy7] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)

* Invert outn into dec
adec1 d_outn1 d_dec1 dec_inverter
adec2 d_outn2 d_dec2 dec_inverter
adec3 d_outn3 d_dec3 dec_inverter
adec4 d_outn4 d_dec4 dec_inverter
adec5 d_outn5 d_dec5 dec_inverter
adec6 d_outn6 d_dec6 dec_inverter
adec7 d_outn7 d_dec7 dec_inverter
.model dec_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)

* Run the controller
* The model takes its pins most significant bit first:
*   in[18:12]    rdy7 .. rdy1
*   in[11:5]     dec7 .. dec1
*   in[4:0]      tmo1 idle done rst_n clk
*   out3[29:0]   b7_14 .. b7_0 b6_14 .. b6_0
*   out2[29:0]   b5_14 .. b5_0 b4_14 .. b4_0
*   out1[29:0]   b3_14 .. b3_0 b2_14 .. b2_0
*   out0[23:0]   b1_14 .. b1_0 c2 en1 valid code5 .. code0
alogic [d_rdy7 d_rdy6 d_rdy5 d_rdy4 d_rdy3 d_rdy2 d_rdy1 d_dec7 d_dec6 d_dec5 d_dec4 d_dec3 d_dec2
+ d_dec1 d_tmo1 d_idle d_done d_rst_n d_clk] [q_b7_14 q_b7_13 q_b7_12 q_b7_11 q_b7_10 q_b7_9
+ q_b7_8 q_b7_7 q_b7_6 q_b7_5 q_b7_4 q_b7_3 q_b7_2 q_b7_1 q_b7_0 q_b6_14 q_b6_13 q_b6_12 q_b6_11
+ q_b6_10 q_b6_9 q_b6_8 q_b6_7 q_b6_6 q_b6_5 q_b6_4 q_b6_3 q_b6_2 q_b6_1 q_b6_0 q_b5_14 q_b5_13
+ q_b5_12 q_b5_11 q_b5_10 q_b5_9 q_b5_8 q_b5_7 q_b5_6 q_b5_5 q_b5_4 q_b5_3 q_b5_2 q_b5_1 q_b5_0
+ q_b4_14 q_b4_13 q_b4_12 q_b4_11 q_b4_10 q_b4_9 q_b4_8 q_b4_7 q_b4_6 q_b4_5 q_b4_4 q_b4_3 q_b4_2
+ q_b4_1 q_b4_0 q_b3_14 q_b3_13 q_b3_12 q_b3_11 q_b3_10 q_b3_9 q_b3_8 q_b3_7 q_b3_6 q_b3_5 q_b3_4
+ q_b3_3 q_b3_2 q_b3_1 q_b3_0 q_b2_14 q_b2_13 q_b2_12 q_b2_11 q_b2_10 q_b2_9 q_b2_8 q_b2_7 q_b2_6
+ q_b2_5 q_b2_4 q_b2_3 q_b2_2 q_b2_1 q_b2_0 q_b1_14 q_b1_13 q_b1_12 q_b1_11 q_b1_10 q_b1_9 q_b1_8
+ q_b1_7 q_b1_6 q_b1_5 q_b1_4 q_b1_3 q_b1_2 q_b1_1 q_b1_0 q_c2 q_en1 q_valid q_code5 q_code4 q_code3
+ q_code2 q_code1 q_code0] logic_model
.model logic_model d_cosim(simulation="$ROOT/build/cosim/sar_ctrl.so" delay=1e-12)

* Delay the handshakes by tcomb and the register outputs by tseq
* Each buffer is 17 ps short of its class delay, because the bridges, the model and
* half of the 30 ps output edge make up the rest at the vdd/2 crossing.
adelay_en1 q_en1 r_en1 handshake_delay
adelay_c2 q_c2 r_c2 handshake_delay
adelay_b1_0 q_b1_0 r_b1_0 register_delay
adelay_b1_1 q_b1_1 r_b1_1 register_delay
adelay_b1_2 q_b1_2 r_b1_2 register_delay
adelay_b1_3 q_b1_3 r_b1_3 register_delay
adelay_b1_4 q_b1_4 r_b1_4 register_delay
adelay_b1_5 q_b1_5 r_b1_5 register_delay
adelay_b1_6 q_b1_6 r_b1_6 register_delay
adelay_b1_7 q_b1_7 r_b1_7 register_delay
adelay_b1_8 q_b1_8 r_b1_8 register_delay
adelay_b1_9 q_b1_9 r_b1_9 register_delay
adelay_b1_10 q_b1_10 r_b1_10 register_delay
adelay_b1_11 q_b1_11 r_b1_11 register_delay
adelay_b1_12 q_b1_12 r_b1_12 register_delay
adelay_b1_13 q_b1_13 r_b1_13 register_delay
adelay_b1_14 q_b1_14 r_b1_14 register_delay
adelay_b2_0 q_b2_0 r_b2_0 register_delay
adelay_b2_1 q_b2_1 r_b2_1 register_delay
adelay_b2_2 q_b2_2 r_b2_2 register_delay
adelay_b2_3 q_b2_3 r_b2_3 register_delay
adelay_b2_4 q_b2_4 r_b2_4 register_delay
adelay_b2_5 q_b2_5 r_b2_5 register_delay
adelay_b2_6 q_b2_6 r_b2_6 register_delay
adelay_b2_7 q_b2_7 r_b2_7 register_delay
adelay_b2_8 q_b2_8 r_b2_8 register_delay
adelay_b2_9 q_b2_9 r_b2_9 register_delay
adelay_b2_10 q_b2_10 r_b2_10 register_delay
adelay_b2_11 q_b2_11 r_b2_11 register_delay
adelay_b2_12 q_b2_12 r_b2_12 register_delay
adelay_b2_13 q_b2_13 r_b2_13 register_delay
adelay_b2_14 q_b2_14 r_b2_14 register_delay
adelay_b3_0 q_b3_0 r_b3_0 register_delay
adelay_b3_1 q_b3_1 r_b3_1 register_delay
adelay_b3_2 q_b3_2 r_b3_2 register_delay
adelay_b3_3 q_b3_3 r_b3_3 register_delay
adelay_b3_4 q_b3_4 r_b3_4 register_delay
adelay_b3_5 q_b3_5 r_b3_5 register_delay
adelay_b3_6 q_b3_6 r_b3_6 register_delay
adelay_b3_7 q_b3_7 r_b3_7 register_delay
adelay_b3_8 q_b3_8 r_b3_8 register_delay
adelay_b3_9 q_b3_9 r_b3_9 register_delay
adelay_b3_10 q_b3_10 r_b3_10 register_delay
adelay_b3_11 q_b3_11 r_b3_11 register_delay
adelay_b3_12 q_b3_12 r_b3_12 register_delay
adelay_b3_13 q_b3_13 r_b3_13 register_delay
adelay_b3_14 q_b3_14 r_b3_14 register_delay
adelay_b4_0 q_b4_0 r_b4_0 register_delay
adelay_b4_1 q_b4_1 r_b4_1 register_delay
adelay_b4_2 q_b4_2 r_b4_2 register_delay
adelay_b4_3 q_b4_3 r_b4_3 register_delay
adelay_b4_4 q_b4_4 r_b4_4 register_delay
adelay_b4_5 q_b4_5 r_b4_5 register_delay
adelay_b4_6 q_b4_6 r_b4_6 register_delay
adelay_b4_7 q_b4_7 r_b4_7 register_delay
adelay_b4_8 q_b4_8 r_b4_8 register_delay
adelay_b4_9 q_b4_9 r_b4_9 register_delay
adelay_b4_10 q_b4_10 r_b4_10 register_delay
adelay_b4_11 q_b4_11 r_b4_11 register_delay
adelay_b4_12 q_b4_12 r_b4_12 register_delay
adelay_b4_13 q_b4_13 r_b4_13 register_delay
adelay_b4_14 q_b4_14 r_b4_14 register_delay
adelay_b5_0 q_b5_0 r_b5_0 register_delay
adelay_b5_1 q_b5_1 r_b5_1 register_delay
adelay_b5_2 q_b5_2 r_b5_2 register_delay
adelay_b5_3 q_b5_3 r_b5_3 register_delay
adelay_b5_4 q_b5_4 r_b5_4 register_delay
adelay_b5_5 q_b5_5 r_b5_5 register_delay
adelay_b5_6 q_b5_6 r_b5_6 register_delay
adelay_b5_7 q_b5_7 r_b5_7 register_delay
adelay_b5_8 q_b5_8 r_b5_8 register_delay
adelay_b5_9 q_b5_9 r_b5_9 register_delay
adelay_b5_10 q_b5_10 r_b5_10 register_delay
adelay_b5_11 q_b5_11 r_b5_11 register_delay
adelay_b5_12 q_b5_12 r_b5_12 register_delay
adelay_b5_13 q_b5_13 r_b5_13 register_delay
adelay_b5_14 q_b5_14 r_b5_14 register_delay
adelay_b6_0 q_b6_0 r_b6_0 register_delay
adelay_b6_1 q_b6_1 r_b6_1 register_delay
adelay_b6_2 q_b6_2 r_b6_2 register_delay
adelay_b6_3 q_b6_3 r_b6_3 register_delay
adelay_b6_4 q_b6_4 r_b6_4 register_delay
adelay_b6_5 q_b6_5 r_b6_5 register_delay
adelay_b6_6 q_b6_6 r_b6_6 register_delay
adelay_b6_7 q_b6_7 r_b6_7 register_delay
adelay_b6_8 q_b6_8 r_b6_8 register_delay
adelay_b6_9 q_b6_9 r_b6_9 register_delay
adelay_b6_10 q_b6_10 r_b6_10 register_delay
adelay_b6_11 q_b6_11 r_b6_11 register_delay
adelay_b6_12 q_b6_12 r_b6_12 register_delay
adelay_b6_13 q_b6_13 r_b6_13 register_delay
adelay_b6_14 q_b6_14 r_b6_14 register_delay
adelay_b7_0 q_b7_0 r_b7_0 register_delay
adelay_b7_1 q_b7_1 r_b7_1 register_delay
adelay_b7_2 q_b7_2 r_b7_2 register_delay
adelay_b7_3 q_b7_3 r_b7_3 register_delay
adelay_b7_4 q_b7_4 r_b7_4 register_delay
adelay_b7_5 q_b7_5 r_b7_5 register_delay
adelay_b7_6 q_b7_6 r_b7_6 register_delay
adelay_b7_7 q_b7_7 r_b7_7 register_delay
adelay_b7_8 q_b7_8 r_b7_8 register_delay
adelay_b7_9 q_b7_9 r_b7_9 register_delay
adelay_b7_10 q_b7_10 r_b7_10 register_delay
adelay_b7_11 q_b7_11 r_b7_11 register_delay
adelay_b7_12 q_b7_12 r_b7_12 register_delay
adelay_b7_13 q_b7_13 r_b7_13 register_delay
adelay_b7_14 q_b7_14 r_b7_14 register_delay
adelay_code0 q_code0 r_code0 register_delay
adelay_code1 q_code1 r_code1 register_delay
adelay_code2 q_code2 r_code2 register_delay
adelay_code3 q_code3 r_code3 register_delay
adelay_code4 q_code4 r_code4 register_delay
adelay_code5 q_code5 r_code5 register_delay
adelay_valid q_valid r_valid register_delay
.model handshake_delay d_buffer(rise_delay={tcomb-17e-12} fall_delay={tcomb-17e-12})
.model register_delay d_buffer(rise_delay={tseq-17e-12} fall_delay={tseq-17e-12})

* Bridge the outputs back to 0 and vdd
abridge_out [r_en1 r_c2 r_b1_0 r_b1_1 r_b1_2 r_b1_3 r_b1_4 r_b1_5 r_b1_6 r_b1_7 r_b1_8 r_b1_9
+ r_b1_10 r_b1_11 r_b1_12 r_b1_13 r_b1_14 r_b2_0 r_b2_1 r_b2_2 r_b2_3 r_b2_4 r_b2_5 r_b2_6 r_b2_7
+ r_b2_8 r_b2_9 r_b2_10 r_b2_11 r_b2_12 r_b2_13 r_b2_14 r_b3_0 r_b3_1 r_b3_2 r_b3_3 r_b3_4 r_b3_5
+ r_b3_6 r_b3_7 r_b3_8 r_b3_9 r_b3_10 r_b3_11 r_b3_12 r_b3_13 r_b3_14 r_b4_0 r_b4_1 r_b4_2 r_b4_3
+ r_b4_4 r_b4_5 r_b4_6 r_b4_7 r_b4_8 r_b4_9 r_b4_10 r_b4_11 r_b4_12 r_b4_13 r_b4_14 r_b5_0 r_b5_1
+ r_b5_2 r_b5_3 r_b5_4 r_b5_5 r_b5_6 r_b5_7 r_b5_8 r_b5_9 r_b5_10 r_b5_11 r_b5_12 r_b5_13 r_b5_14
+ r_b6_0 r_b6_1 r_b6_2 r_b6_3 r_b6_4 r_b6_5 r_b6_6 r_b6_7 r_b6_8 r_b6_9 r_b6_10 r_b6_11 r_b6_12
+ r_b6_13 r_b6_14 r_b7_0 r_b7_1 r_b7_2 r_b7_3 r_b7_4 r_b7_5 r_b7_6 r_b7_7 r_b7_8 r_b7_9 r_b7_10
+ r_b7_11 r_b7_12 r_b7_13 r_b7_14 r_code0 r_code1 r_code2 r_code3 r_code4 r_code5 r_valid] [en1 c2
+ b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b1_7 b1_8 b1_9 b1_10 b1_11 b1_12 b1_13 b1_14 b2_0 b2_1 b2_2
+ b2_3 b2_4 b2_5 b2_6 b2_7 b2_8 b2_9 b2_10 b2_11 b2_12 b2_13 b2_14 b3_0 b3_1 b3_2 b3_3 b3_4 b3_5
+ b3_6 b3_7 b3_8 b3_9 b3_10 b3_11 b3_12 b3_13 b3_14 b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 b4_6 b4_7 b4_8
+ b4_9 b4_10 b4_11 b4_12 b4_13 b4_14 b5_0 b5_1 b5_2 b5_3 b5_4 b5_5 b5_6 b5_7 b5_8 b5_9 b5_10 b5_11
+ b5_12 b5_13 b5_14 b6_0 b6_1 b6_2 b6_3 b6_4 b6_5 b6_6 b6_7 b6_8 b6_9 b6_10 b6_11 b6_12 b6_13 b6_14
+ b7_0 b7_1 b7_2 b7_3 b7_4 b7_5 b7_6 b7_7 b7_8 b7_9 b7_10 b7_11 b7_12 b7_13 b7_14 code0 code1 code2
+ code3 code4 code5 valid] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30e-12 t_fall=30e-12)

.ends

* SAR logic cosimulation bench

.include $ROOT/rtl/sar_ctrl_cosim.sp

vdd vdd 0 {vdd}

* Drive the clock at 150 MHz, first rising edge at 3.333 ns
vclk clk_src 0 pulse(0 {vdd} 3.2833n 100p 100p 3.2333n 6.6667n)
rclk clk_src clk 50

* Release reset in track, so conversion A at 16.667 ns is the first valid one
vrst rst_src 0 pwl(0 0 0.95n 0 1.05n {vdd})
rrst rst_src rst_n 100

* Drive stand-ins for the ready detector, the comparators and tmo1
* A: code 37. B: comparator 6 undecided at tmo1, code 48.
* C: fine comparator 3 undecided at the falling edge, code 35.
vdone done_src 0 pwl(0.000n 0 17.517n 0 17.617n {vdd} 18.017n {vdd} 18.117n 0 18.767n 0 18.867n
+ {vdd} 20.320n {vdd} 20.420n 0 26.333n 0 26.433n {vdd} 26.987n {vdd} 27.087n 0 30.850n 0 30.950n
+ {vdd} 31.350n {vdd} 31.450n 0 )
rdone done_src done 100
vidle idle_src 0 pwl(0.000n {vdd} 17.417n {vdd} 17.517n 0 18.117n 0 18.217n {vdd} 18.667n {vdd}
+ 18.767n 0 20.420n 0 20.520n {vdd} 24.083n {vdd} 24.183n 0 25.683n 0 25.783n {vdd} 26.233n {vdd}
+ 26.333n 0 27.087n 0 27.187n {vdd} 30.750n {vdd} 30.850n 0 31.450n 0 31.550n {vdd} 32.000n {vdd}
+ 32.100n 0 33.753n 0 33.853n {vdd} )
ridle idle_src idle 100
vtmo1 tmo1_src 0 pwl(0.000n 0 18.417n 0 18.517n {vdd} 20.120n {vdd} 20.220n 0 25.083n 0 25.183n
+ {vdd} 26.787n {vdd} 26.887n 0 31.750n 0 31.850n {vdd} 33.453n {vdd} 33.553n 0 )
rtmo1 tmo1_src tmo1 100
voutn1 outn1_src 0 pwl(0.000n {vdd} 17.317n {vdd} 17.417n 0 17.917n 0 18.017n {vdd} 18.567n {vdd}
+ 18.667n 0 20.220n 0 20.320n {vdd} 23.983n {vdd} 24.083n 0 25.483n 0 25.583n {vdd} 30.650n {vdd}
+ 30.750n 0 31.250n 0 31.350n {vdd} 31.900n {vdd} 32.000n 0 33.553n 0 33.653n {vdd} )
routn1 outn1_src outn1 100
voutn2 outn2_src 0 pwl(0.000n {vdd} 17.317n {vdd} 17.417n 0 17.917n 0 18.017n {vdd} 18.567n {vdd}
+ 18.667n 0 20.220n 0 20.320n {vdd} 23.983n {vdd} 24.083n 0 25.483n 0 25.583n {vdd} 30.650n {vdd}
+ 30.750n 0 31.250n 0 31.350n {vdd} 31.900n {vdd} 32.000n 0 33.553n 0 33.653n {vdd} )
routn2 outn2_src outn2 100
voutn3 outn3_src 0 pwl(0.000n {vdd} 17.317n {vdd} 17.417n 0 17.917n 0 18.017n {vdd} 18.567n {vdd}
+ 18.667n 0 20.220n 0 20.320n {vdd} 23.983n {vdd} 24.083n 0 25.483n 0 25.583n {vdd} 30.650n {vdd}
+ 30.750n 0 31.250n 0 31.350n {vdd} )
routn3 outn3_src outn3 100
voutn4 outn4_src 0 pwl(0.000n {vdd} 17.317n {vdd} 17.417n 0 17.917n 0 18.017n {vdd} 18.567n {vdd}
+ 18.667n 0 20.220n 0 20.320n {vdd} 23.983n {vdd} 24.083n 0 25.483n 0 25.583n {vdd} 30.650n {vdd}
+ 30.750n 0 31.250n 0 31.350n {vdd} )
routn4 outn4_src outn4 100
voutn5 outn5_src 0 pwl(0.000n {vdd} 18.567n {vdd} 18.667n 0 20.220n 0 20.320n {vdd} 23.983n {vdd}
+ 24.083n 0 25.483n 0 25.583n {vdd} )
routn5 outn5_src outn5 100
voutn6 outn6_src 0 pwl(0.000n {vdd} )
routn6 outn6_src outn6 100
voutn7 outn7_src 0 pwl(0.000n {vdd} )
routn7 outn7_src outn7 100
vrdy1 rdy1_src 0 pwl(0.000n 0 17.367n 0 17.467n {vdd} 17.967n {vdd} 18.067n 0 18.617n 0 18.717n
+ {vdd} 20.270n {vdd} 20.370n 0 24.033n 0 24.133n {vdd} 25.533n {vdd} 25.633n 0 26.183n 0 26.283n
+ {vdd} 26.937n {vdd} 27.037n 0 30.700n 0 30.800n {vdd} 31.300n {vdd} 31.400n 0 31.950n 0 32.050n
+ {vdd} 33.603n {vdd} 33.703n 0 )
rrdy1 rdy1_src rdy1 100
vrdy2 rdy2_src 0 pwl(0.000n 0 17.367n 0 17.467n {vdd} 17.967n {vdd} 18.067n 0 18.617n 0 18.717n
+ {vdd} 20.270n {vdd} 20.370n 0 24.033n 0 24.133n {vdd} 25.533n {vdd} 25.633n 0 26.183n 0 26.283n
+ {vdd} 26.937n {vdd} 27.037n 0 30.700n 0 30.800n {vdd} 31.300n {vdd} 31.400n 0 31.950n 0 32.050n
+ {vdd} 33.603n {vdd} 33.703n 0 )
rrdy2 rdy2_src rdy2 100
vrdy3 rdy3_src 0 pwl(0.000n 0 17.367n 0 17.467n {vdd} 17.967n {vdd} 18.067n 0 18.617n 0 18.717n
+ {vdd} 20.270n {vdd} 20.370n 0 24.033n 0 24.133n {vdd} 25.533n {vdd} 25.633n 0 26.183n 0 26.283n
+ {vdd} 26.937n {vdd} 27.037n 0 30.700n 0 30.800n {vdd} 31.300n {vdd} 31.400n 0 )
rrdy3 rdy3_src rdy3 100
vrdy4 rdy4_src 0 pwl(0.000n 0 17.367n 0 17.467n {vdd} 17.967n {vdd} 18.067n 0 18.617n 0 18.717n
+ {vdd} 20.270n {vdd} 20.370n 0 24.033n 0 24.133n {vdd} 25.533n {vdd} 25.633n 0 26.183n 0 26.283n
+ {vdd} 26.937n {vdd} 27.037n 0 30.700n 0 30.800n {vdd} 31.300n {vdd} 31.400n 0 31.950n 0 32.050n
+ {vdd} 33.603n {vdd} 33.703n 0 )
rrdy4 rdy4_src rdy4 100
vrdy5 rdy5_src 0 pwl(0.000n 0 17.367n 0 17.467n {vdd} 17.967n {vdd} 18.067n 0 18.617n 0 18.717n
+ {vdd} 20.270n {vdd} 20.370n 0 24.033n 0 24.133n {vdd} 25.533n {vdd} 25.633n 0 26.183n 0 26.283n
+ {vdd} 26.937n {vdd} 27.037n 0 30.700n 0 30.800n {vdd} 31.300n {vdd} 31.400n 0 31.950n 0 32.050n
+ {vdd} 33.603n {vdd} 33.703n 0 )
rrdy5 rdy5_src rdy5 100
vrdy6 rdy6_src 0 pwl(0.000n 0 17.367n 0 17.467n {vdd} 17.967n {vdd} 18.067n 0 18.617n 0 18.717n
+ {vdd} 20.270n {vdd} 20.370n 0 26.183n 0 26.283n {vdd} 26.937n {vdd} 27.037n 0 30.700n 0 30.800n
+ {vdd} 31.300n {vdd} 31.400n 0 31.950n 0 32.050n {vdd} 33.603n {vdd} 33.703n 0 )
rrdy6 rdy6_src rdy6 100
vrdy7 rdy7_src 0 pwl(0.000n 0 17.367n 0 17.467n {vdd} 17.967n {vdd} 18.067n 0 18.617n 0 18.717n
+ {vdd} 20.270n {vdd} 20.370n 0 24.033n 0 24.133n {vdd} 25.533n {vdd} 25.633n 0 26.183n 0 26.283n
+ {vdd} 26.937n {vdd} 27.037n 0 30.700n 0 30.800n {vdd} 31.300n {vdd} 31.400n 0 31.950n 0 32.050n
+ {vdd} 33.603n {vdd} 33.703n 0 )
rrdy7 rdy7_src rdy7 100

xlogic clk rst_n done idle tmo1 outn1 outn2 outn3 outn4 outn5 outn6 outn7 rdy1 rdy2 rdy3 rdy4 rdy5
+ rdy6 rdy7 en1 c2 b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b1_7 b1_8 b1_9 b1_10 b1_11 b1_12 b1_13 b1_14
+ b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 b2_7 b2_8 b2_9 b2_10 b2_11 b2_12 b2_13 b2_14 b3_0 b3_1 b3_2
+ b3_3 b3_4 b3_5 b3_6 b3_7 b3_8 b3_9 b3_10 b3_11 b3_12 b3_13 b3_14 b4_0 b4_1 b4_2 b4_3 b4_4 b4_5
+ b4_6 b4_7 b4_8 b4_9 b4_10 b4_11 b4_12 b4_13 b4_14 b5_0 b5_1 b5_2 b5_3 b5_4 b5_5 b5_6 b5_7 b5_8
+ b5_9 b5_10 b5_11 b5_12 b5_13 b5_14 b6_0 b6_1 b6_2 b6_3 b6_4 b6_5 b6_6 b6_7 b6_8 b6_9 b6_10 b6_11
+ b6_12 b6_13 b6_14 b7_0 b7_1 b7_2 b7_3 b7_4 b7_5 b7_6 b7_7 b7_8 b7_9 b7_10 b7_11 b7_12 b7_13 b7_14
+ code0 code1 code2 code3 code4 code5 valid vdd sar_logic

* Load en1 and c2 with a clock gate input
.subckt gate_input a vdd
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a 0 0 sg13_lv_nmos w=0.5u l=0.13u
.ends
xload_en1 en1 vdd gate_input
xload_c2 c2 vdd gate_input

* Load each DAC bit with its estimated driver input and wire
cb1_0 b1_0 0 3f
cb1_1 b1_1 0 3f
cb1_2 b1_2 0 3f
cb1_3 b1_3 0 3f
cb1_4 b1_4 0 3f
cb1_5 b1_5 0 3f
cb1_6 b1_6 0 3f
cb1_7 b1_7 0 3f
cb1_8 b1_8 0 3f
cb1_9 b1_9 0 3f
cb1_10 b1_10 0 3f
cb1_11 b1_11 0 3f
cb1_12 b1_12 0 3f
cb1_13 b1_13 0 3f
cb1_14 b1_14 0 3f
cb2_0 b2_0 0 3f
cb2_1 b2_1 0 3f
cb2_2 b2_2 0 3f
cb2_3 b2_3 0 3f
cb2_4 b2_4 0 3f
cb2_5 b2_5 0 3f
cb2_6 b2_6 0 3f
cb2_7 b2_7 0 3f
cb2_8 b2_8 0 3f
cb2_9 b2_9 0 3f
cb2_10 b2_10 0 3f
cb2_11 b2_11 0 3f
cb2_12 b2_12 0 3f
cb2_13 b2_13 0 3f
cb2_14 b2_14 0 3f
cb3_0 b3_0 0 3f
cb3_1 b3_1 0 3f
cb3_2 b3_2 0 3f
cb3_3 b3_3 0 3f
cb3_4 b3_4 0 3f
cb3_5 b3_5 0 3f
cb3_6 b3_6 0 3f
cb3_7 b3_7 0 3f
cb3_8 b3_8 0 3f
cb3_9 b3_9 0 3f
cb3_10 b3_10 0 3f
cb3_11 b3_11 0 3f
cb3_12 b3_12 0 3f
cb3_13 b3_13 0 3f
cb3_14 b3_14 0 3f
cb4_0 b4_0 0 3f
cb4_1 b4_1 0 3f
cb4_2 b4_2 0 3f
cb4_3 b4_3 0 3f
cb4_4 b4_4 0 3f
cb4_5 b4_5 0 3f
cb4_6 b4_6 0 3f
cb4_7 b4_7 0 3f
cb4_8 b4_8 0 3f
cb4_9 b4_9 0 3f
cb4_10 b4_10 0 3f
cb4_11 b4_11 0 3f
cb4_12 b4_12 0 3f
cb4_13 b4_13 0 3f
cb4_14 b4_14 0 3f
cb5_0 b5_0 0 3f
cb5_1 b5_1 0 3f
cb5_2 b5_2 0 3f
cb5_3 b5_3 0 3f
cb5_4 b5_4 0 3f
cb5_5 b5_5 0 3f
cb5_6 b5_6 0 3f
cb5_7 b5_7 0 3f
cb5_8 b5_8 0 3f
cb5_9 b5_9 0 3f
cb5_10 b5_10 0 3f
cb5_11 b5_11 0 3f
cb5_12 b5_12 0 3f
cb5_13 b5_13 0 3f
cb5_14 b5_14 0 3f
cb6_0 b6_0 0 3f
cb6_1 b6_1 0 3f
cb6_2 b6_2 0 3f
cb6_3 b6_3 0 3f
cb6_4 b6_4 0 3f
cb6_5 b6_5 0 3f
cb6_6 b6_6 0 3f
cb6_7 b6_7 0 3f
cb6_8 b6_8 0 3f
cb6_9 b6_9 0 3f
cb6_10 b6_10 0 3f
cb6_11 b6_11 0 3f
cb6_12 b6_12 0 3f
cb6_13 b6_13 0 3f
cb6_14 b6_14 0 3f
cb7_0 b7_0 0 3f
cb7_1 b7_1 0 3f
cb7_2 b7_2 0 3f
cb7_3 b7_3 0 3f
cb7_4 b7_4 0 3f
cb7_5 b7_5 0 3f
cb7_6 b7_6 0 3f
cb7_7 b7_7 0 3f
cb7_8 b7_8 0 3f
cb7_9 b7_9 0 3f
cb7_10 b7_10 0 3f
cb7_11 b7_11 0 3f
cb7_12 b7_12 0 3f
cb7_13 b7_13 0 3f
cb7_14 b7_14 0 3f

* Load code and valid with an estimated output pin
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
cvalid valid 0 5f

.csparam vhalf={vdd/2}

.tran 2p 38n

.control
set num_threads=1
save clk rst_n done idle tmo1 en1 c2 b1_1 valid code0 code1 code2 code3 code4 code5
run

* Measure the handshake and register delays
meas tran t_en1_done trig v(done) val=$&vhalf rise=1 targ v(en1) val=$&vhalf fall=1
let en1_done_ps = t_en1_done * 1e12
echo "en1_done_ps = $&en1_done_ps"
meas tran t_c2_idle trig v(idle) val=$&vhalf rise=1 targ v(c2) val=$&vhalf rise=1
let c2_idle_ps = t_c2_idle * 1e12
echo "c2_idle_ps = $&c2_idle_ps"
meas tran t_en1_tmo1 trig v(tmo1) val=$&vhalf rise=2 targ v(en1) val=$&vhalf fall=2
let en1_tmo1_ps = t_en1_tmo1 * 1e12
echo "en1_tmo1_ps = $&en1_tmo1_ps"
meas tran t_c2_clk trig v(clk) val=$&vhalf fall=3 targ v(c2) val=$&vhalf fall=1
let c2_clk_ps = t_c2_clk * 1e12
echo "c2_clk_ps = $&c2_clk_ps"
meas tran t_bits_done trig v(done) val=$&vhalf rise=1 targ v(b1_1) val=$&vhalf rise=1
let bits_done_ps = t_bits_done * 1e12
echo "bits_done_ps = $&bits_done_ps"
meas tran t_code_clk trig v(clk) val=$&vhalf rise=4 targ v(code0) val=$&vhalf rise=1
let code_clk_ps = t_code_clk * 1e12
echo "code_clk_ps = $&code_clk_ps"

* Read code and valid 1 ns after the rising edge that follows each conversion
let expected = vector(3)
let expected[0] = 37
let expected[1] = 48
let expected[2] = 35
let wrong = 0
let index = 0
foreach name a b c
  let at = 24.333e-9 + index * 6.6667e-9
  let code = 0
  let weight = 1
  foreach j 0 1 2 3 4 5
    meas tran code_bit_v find v(code$j) at=$&at
    let code = code + weight * (code_bit_v gt vhalf)
    let weight = 2 * weight
  end
  meas tran valid_v find v(valid) at=$&at
  let valid_bit = valid_v gt vhalf
  echo "code_$name = $&code"
  echo "valid_$name = $&valid_bit"
  let wrong = wrong + (code ne expected[index]) + (valid_bit ne 1)
  let index = index + 1
end

* Check that nothing valid came out of the conversion before the full track
meas tran valid_v find v(valid) at=17.667e-9
let early_valid = valid_v gt vhalf
echo "early_valid = $&early_valid"
let wrong = wrong + early_valid
echo "codes_wrong = $&wrong"
.endc

.end

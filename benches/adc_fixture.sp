* Converter testbench fixture

.include ../cells/ennsar3b.sp
.include ../rtl/sar_ctrl_cosim.sp

* Clock and reset
.param fclk=150e6 period={1/fclk} tfirst=1n
vclock clock_source 0 pulse(0 {vdd} {tfirst-50p} 100p 100p {period/2-100p} {period})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 0.4n 0 0.5n {vdd})
rreset reset_source rst_n 1k

* References
vrefp refp_source 0 1.0
rrefp refp_source refp 5
vrefn refn_source 0 0.2
rrefn refn_source refn 5

* Input through 100 ohm per side
rinp srcp vinp 100
rinn srcn vinn 100

* Solver
* KLU cuts the matrix time of some 1700 MOSFETs and 900 capacitor units. The operating point
* of the bootstrap and booster nodes does not converge, so the runs start from uic with the
* slow vcm divider preset, and every node gets a 1 Tohm path to ground, without which the
* transient stops with a time step too small in the first track phase.
.options klu rshunt=1e12
.ic v(xadc.vcm)=0.8

* Converter
xadc vinp vinn refp refn clk rst_n code0 code1 code2 code3 code4 code5 valid vdd 0 ennsar3b
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
cvalid valid 0 5f

* Saved signals
.save v(srcp) v(srcn) v(vinp) v(vinn) v(clk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(valid) v(vdd)
.save v(refp_source) v(refn_source) i(vdd) i(vrefp) i(vrefn)
.save v(xadc.done) v(xadc.idle) v(xadc.tmo1) v(xadc.ck) v(xadc.held) v(xadc.phi_top) v(xadc.en_drv)
.save v(xadc.outp1) v(xadc.outn1) v(xadc.outp2) v(xadc.outn2) v(xadc.outp3) v(xadc.outn3) v(xadc.outp4) v(xadc.outn4) v(xadc.outp5) v(xadc.outn5) v(xadc.outp6) v(xadc.outn6) v(xadc.outp7) v(xadc.outn7)
.save v(xadc.bp1_0) v(xadc.bp1_1) v(xadc.bp1_2) v(xadc.bp1_3) v(xadc.bp1_4) v(xadc.bp1_5) v(xadc.bp1_6) v(xadc.bp1_7) v(xadc.bp1_8) v(xadc.bp1_9) v(xadc.bp1_10) v(xadc.bp1_11) v(xadc.bp1_12) v(xadc.bp1_13) v(xadc.bp1_14) v(xadc.bn1_0) v(xadc.bn1_1) v(xadc.bn1_2) v(xadc.bn1_3) v(xadc.bn1_4) v(xadc.bn1_5) v(xadc.bn1_6) v(xadc.bn1_7) v(xadc.bn1_8) v(xadc.bn1_9) v(xadc.bn1_10) v(xadc.bn1_11) v(xadc.bn1_12) v(xadc.bn1_13) v(xadc.bn1_14) v(xadc.bp2_0) v(xadc.bp2_1) v(xadc.bp2_2) v(xadc.bp2_3) v(xadc.bp2_4) v(xadc.bp2_5) v(xadc.bp2_6) v(xadc.bp2_7) v(xadc.bp2_8) v(xadc.bp2_9) v(xadc.bp2_10) v(xadc.bp2_11) v(xadc.bp2_12) v(xadc.bp2_13) v(xadc.bp2_14) v(xadc.bn2_0) v(xadc.bn2_1) v(xadc.bn2_2) v(xadc.bn2_3) v(xadc.bn2_4) v(xadc.bn2_5) v(xadc.bn2_6) v(xadc.bn2_7) v(xadc.bn2_8) v(xadc.bn2_9) v(xadc.bn2_10) v(xadc.bn2_11) v(xadc.bn2_12) v(xadc.bn2_13) v(xadc.bn2_14) v(xadc.bp3_0) v(xadc.bp3_1) v(xadc.bp3_2) v(xadc.bp3_3) v(xadc.bp3_4) v(xadc.bp3_5) v(xadc.bp3_6) v(xadc.bp3_7) v(xadc.bp3_8) v(xadc.bp3_9) v(xadc.bp3_10) v(xadc.bp3_11) v(xadc.bp3_12) v(xadc.bp3_13) v(xadc.bp3_14) v(xadc.bn3_0) v(xadc.bn3_1) v(xadc.bn3_2) v(xadc.bn3_3) v(xadc.bn3_4) v(xadc.bn3_5) v(xadc.bn3_6) v(xadc.bn3_7) v(xadc.bn3_8) v(xadc.bn3_9) v(xadc.bn3_10) v(xadc.bn3_11) v(xadc.bn3_12) v(xadc.bn3_13) v(xadc.bn3_14) v(xadc.bp4_0) v(xadc.bp4_1) v(xadc.bp4_2) v(xadc.bp4_3) v(xadc.bp4_4) v(xadc.bp4_5) v(xadc.bp4_6) v(xadc.bp4_7) v(xadc.bp4_8) v(xadc.bp4_9) v(xadc.bp4_10) v(xadc.bp4_11) v(xadc.bp4_12) v(xadc.bp4_13) v(xadc.bp4_14) v(xadc.bn4_0) v(xadc.bn4_1) v(xadc.bn4_2) v(xadc.bn4_3) v(xadc.bn4_4) v(xadc.bn4_5) v(xadc.bn4_6) v(xadc.bn4_7) v(xadc.bn4_8) v(xadc.bn4_9) v(xadc.bn4_10) v(xadc.bn4_11) v(xadc.bn4_12) v(xadc.bn4_13) v(xadc.bn4_14) v(xadc.bp5_0) v(xadc.bp5_1) v(xadc.bp5_2) v(xadc.bp5_3) v(xadc.bp5_4) v(xadc.bp5_5) v(xadc.bp5_6) v(xadc.bp5_7) v(xadc.bp5_8) v(xadc.bp5_9) v(xadc.bp5_10) v(xadc.bp5_11) v(xadc.bp5_12) v(xadc.bp5_13) v(xadc.bp5_14) v(xadc.bn5_0) v(xadc.bn5_1) v(xadc.bn5_2) v(xadc.bn5_3) v(xadc.bn5_4) v(xadc.bn5_5) v(xadc.bn5_6) v(xadc.bn5_7) v(xadc.bn5_8) v(xadc.bn5_9) v(xadc.bn5_10) v(xadc.bn5_11) v(xadc.bn5_12) v(xadc.bn5_13) v(xadc.bn5_14) v(xadc.bp6_0) v(xadc.bp6_1) v(xadc.bp6_2) v(xadc.bp6_3) v(xadc.bp6_4) v(xadc.bp6_5) v(xadc.bp6_6) v(xadc.bp6_7) v(xadc.bp6_8) v(xadc.bp6_9) v(xadc.bp6_10) v(xadc.bp6_11) v(xadc.bp6_12) v(xadc.bp6_13) v(xadc.bp6_14) v(xadc.bn6_0) v(xadc.bn6_1) v(xadc.bn6_2) v(xadc.bn6_3) v(xadc.bn6_4) v(xadc.bn6_5) v(xadc.bn6_6) v(xadc.bn6_7) v(xadc.bn6_8) v(xadc.bn6_9) v(xadc.bn6_10) v(xadc.bn6_11) v(xadc.bn6_12) v(xadc.bn6_13) v(xadc.bn6_14) v(xadc.bp7_0) v(xadc.bp7_1) v(xadc.bp7_2) v(xadc.bp7_3) v(xadc.bp7_4) v(xadc.bp7_5) v(xadc.bp7_6) v(xadc.bp7_7) v(xadc.bp7_8) v(xadc.bp7_9) v(xadc.bp7_10) v(xadc.bp7_11) v(xadc.bp7_12) v(xadc.bp7_13) v(xadc.bp7_14) v(xadc.bn7_0) v(xadc.bn7_1) v(xadc.bn7_2) v(xadc.bn7_3) v(xadc.bn7_4) v(xadc.bn7_5) v(xadc.bn7_6) v(xadc.bn7_7) v(xadc.bn7_8) v(xadc.bn7_9) v(xadc.bn7_10) v(xadc.bn7_11) v(xadc.bn7_12) v(xadc.bn7_13) v(xadc.bn7_14)

* Converter testbench fixture

.include ../cells/ennsar3b.sp
.include ../rtl/sar_ctrl_cosim.sp

.include adc_sources.sp

* Start from the steady track state
* vcm under conversion stays at the divider's own level (vcm_steady), so vcm, the top plates
* and every DAC unit start there, with the bottom plates at the input common mode. Plates
* left at zero would pull the slow divider down by charge sharing for the whole run.
.include $ROOT/build/state/initial_state.sp

* Converter
* c2_lead brings c2 forward against the cycle-2 bits; a bench may set it after this file.
.param c2_lead=0
xadc vinp vinn refp refn clk rst_n code0 code1 code2 code3 code4 code5 valid vdd 0 ennsar3b c2_lead={c2_lead}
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
.save v(xadc.done) v(xadc.idle) v(xadc.tmo1) v(xadc.trk) v(xadc.ck) v(xadc.held) v(xadc.phi_top) v(xadc.en_drv) v(xadc.c2) v(xadc.en1) v(xadc.vcm)
.save v(xadc.outp1) v(xadc.outn1) v(xadc.outp2) v(xadc.outn2) v(xadc.outp3) v(xadc.outn3) v(xadc.outp4) v(xadc.outn4) v(xadc.outp5) v(xadc.outn5) v(xadc.outp6) v(xadc.outn6) v(xadc.outp7) v(xadc.outn7)
.save v(xadc.dec1) v(xadc.dec2) v(xadc.dec3) v(xadc.dec4) v(xadc.dec5) v(xadc.dec6) v(xadc.dec7)
.save v(xadc.bp1_0) v(xadc.bp1_1) v(xadc.bp1_2) v(xadc.bp1_3) v(xadc.bp1_4) v(xadc.bp1_5) v(xadc.bp1_6) v(xadc.bpu1) v(xadc.bpz1) v(xadc.bn1_0) v(xadc.bn1_1) v(xadc.bn1_2) v(xadc.bn1_3) v(xadc.bn1_4) v(xadc.bn1_5) v(xadc.bn1_6) v(xadc.bnu1) v(xadc.bnz1) v(xadc.bp2_0) v(xadc.bp2_1) v(xadc.bp2_2) v(xadc.bp2_3) v(xadc.bp2_4) v(xadc.bp2_5) v(xadc.bp2_6) v(xadc.bpu2) v(xadc.bpz2) v(xadc.bn2_0) v(xadc.bn2_1) v(xadc.bn2_2) v(xadc.bn2_3) v(xadc.bn2_4) v(xadc.bn2_5) v(xadc.bn2_6) v(xadc.bnu2) v(xadc.bnz2) v(xadc.bp3_0) v(xadc.bp3_1) v(xadc.bp3_2) v(xadc.bp3_3) v(xadc.bp3_4) v(xadc.bp3_5) v(xadc.bp3_6) v(xadc.bpu3) v(xadc.bpz3) v(xadc.bn3_0) v(xadc.bn3_1) v(xadc.bn3_2) v(xadc.bn3_3) v(xadc.bn3_4) v(xadc.bn3_5) v(xadc.bn3_6) v(xadc.bnu3) v(xadc.bnz3) v(xadc.bp4_0) v(xadc.bp4_1) v(xadc.bp4_2) v(xadc.bp4_3) v(xadc.bp4_4) v(xadc.bp4_5) v(xadc.bp4_6) v(xadc.bpu4) v(xadc.bpz4) v(xadc.bn4_0) v(xadc.bn4_1) v(xadc.bn4_2) v(xadc.bn4_3) v(xadc.bn4_4) v(xadc.bn4_5) v(xadc.bn4_6) v(xadc.bnu4) v(xadc.bnz4) v(xadc.bp5_0) v(xadc.bp5_1) v(xadc.bp5_2) v(xadc.bp5_3) v(xadc.bp5_4) v(xadc.bp5_5) v(xadc.bp5_6) v(xadc.bpu5) v(xadc.bpz5) v(xadc.bn5_0) v(xadc.bn5_1) v(xadc.bn5_2) v(xadc.bn5_3) v(xadc.bn5_4) v(xadc.bn5_5) v(xadc.bn5_6) v(xadc.bnu5) v(xadc.bnz5) v(xadc.bp6_0) v(xadc.bp6_1) v(xadc.bp6_2) v(xadc.bp6_3) v(xadc.bp6_4) v(xadc.bp6_5) v(xadc.bp6_6) v(xadc.bpu6) v(xadc.bpz6) v(xadc.bn6_0) v(xadc.bn6_1) v(xadc.bn6_2) v(xadc.bn6_3) v(xadc.bn6_4) v(xadc.bn6_5) v(xadc.bn6_6) v(xadc.bnu6) v(xadc.bnz6) v(xadc.bp7_0) v(xadc.bp7_1) v(xadc.bp7_2) v(xadc.bp7_3) v(xadc.bp7_4) v(xadc.bp7_5) v(xadc.bp7_6) v(xadc.bpu7) v(xadc.bpz7) v(xadc.bn7_0) v(xadc.bn7_1) v(xadc.bn7_2) v(xadc.bn7_3) v(xadc.bn7_4) v(xadc.bn7_5) v(xadc.bn7_6) v(xadc.bnu7) v(xadc.bnz7)

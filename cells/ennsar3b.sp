* ennsar3b converter

.include slice.sp

.subckt ennsar3b vinp vinn refp refn clk rst_n code0 code1 code2 code3 code4 code5 valid vdd vss params: c2_lead=0

* Sampling clocks and bootstrapped gates
xsampclk clk vcm phi_top phi_trk en_drv held tmo1 trk vdd vss sampclk
xbootp vinp gp phi_trk vdd vss bootstrap
xbootn vinn gn phi_trk vdd vss bootstrap

* Common mode
xrefgen refp refn vcm vss refgen

* DAC drivers
* The units U_1 .. U_k of DAC k always switch together, and the others stay at 0, so each
* DAC drives its units as two merged plates (bpu and bpz).
xdrv1 g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 bu en_drv gp gn vinp vinn bp1_0 bp1_1 bp1_2 bp1_3 bp1_4 bp1_5 bp1_6 bpu1 bpz1 bn1_0 bn1_1 bn1_2 bn1_3 bn1_4 bn1_5 bn1_6 bnu1 bnz1 refp refn vdd vss dac_driver units=1
xdrv2 g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6 bu en_drv gp gn vinp vinn bp2_0 bp2_1 bp2_2 bp2_3 bp2_4 bp2_5 bp2_6 bpu2 bpz2 bn2_0 bn2_1 bn2_2 bn2_3 bn2_4 bn2_5 bn2_6 bnu2 bnz2 refp refn vdd vss dac_driver units=2
xdrv3 g3_0 g3_1 g3_2 g3_3 g3_4 g3_5 g3_6 bu en_drv gp gn vinp vinn bp3_0 bp3_1 bp3_2 bp3_3 bp3_4 bp3_5 bp3_6 bpu3 bpz3 bn3_0 bn3_1 bn3_2 bn3_3 bn3_4 bn3_5 bn3_6 bnu3 bnz3 refp refn vdd vss dac_driver units=3
xdrv4 g4_0 g4_1 g4_2 g4_3 g4_4 g4_5 g4_6 bu en_drv gp gn vinp vinn bp4_0 bp4_1 bp4_2 bp4_3 bp4_4 bp4_5 bp4_6 bpu4 bpz4 bn4_0 bn4_1 bn4_2 bn4_3 bn4_4 bn4_5 bn4_6 bnu4 bnz4 refp refn vdd vss dac_driver units=4
xdrv5 g5_0 g5_1 g5_2 g5_3 g5_4 g5_5 g5_6 bu en_drv gp gn vinp vinn bp5_0 bp5_1 bp5_2 bp5_3 bp5_4 bp5_5 bp5_6 bpu5 bpz5 bn5_0 bn5_1 bn5_2 bn5_3 bn5_4 bn5_5 bn5_6 bnu5 bnz5 refp refn vdd vss dac_driver units=5
xdrv6 g6_0 g6_1 g6_2 g6_3 g6_4 g6_5 g6_6 bu en_drv gp gn vinp vinn bp6_0 bp6_1 bp6_2 bp6_3 bp6_4 bp6_5 bp6_6 bpu6 bpz6 bn6_0 bn6_1 bn6_2 bn6_3 bn6_4 bn6_5 bn6_6 bnu6 bnz6 refp refn vdd vss dac_driver units=6
xdrv7 g7_0 g7_1 g7_2 g7_3 g7_4 g7_5 g7_6 bu en_drv gp gn vinp vinn bp7_0 bp7_1 bp7_2 bp7_3 bp7_4 bp7_5 bp7_6 bpu7 bpz7 bn7_0 bn7_1 bn7_2 bn7_3 bn7_4 bn7_5 bn7_6 bnu7 bnz7 refp refn vdd vss dac_driver units=7

* Slices, DAC k compares against 8(k - 4) LSB in cycle 1
xslice1 bp1_0 bp1_1 bp1_2 bp1_3 bp1_4 bp1_5 bp1_6 bpu1 bpz1 bpz1 bpz1 bpz1 bpz1 bpz1 bpz1 bn1_0 bn1_1 bn1_2 bn1_3 bn1_4 bn1_5 bn1_6 bnu1 bnz1 bnz1 bnz1 bnz1 bnz1 bnz1 bnz1 phi_top vcm ck outp1 outn1 dec1 vdd vss slice
xslice2 bp2_0 bp2_1 bp2_2 bp2_3 bp2_4 bp2_5 bp2_6 bpu2 bpu2 bpz2 bpz2 bpz2 bpz2 bpz2 bpz2 bn2_0 bn2_1 bn2_2 bn2_3 bn2_4 bn2_5 bn2_6 bnu2 bnu2 bnz2 bnz2 bnz2 bnz2 bnz2 bnz2 phi_top vcm ck outp2 outn2 dec2 vdd vss slice
xslice3 bp3_0 bp3_1 bp3_2 bp3_3 bp3_4 bp3_5 bp3_6 bpu3 bpu3 bpu3 bpz3 bpz3 bpz3 bpz3 bpz3 bn3_0 bn3_1 bn3_2 bn3_3 bn3_4 bn3_5 bn3_6 bnu3 bnu3 bnu3 bnz3 bnz3 bnz3 bnz3 bnz3 phi_top vcm ck outp3 outn3 dec3 vdd vss slice
xslice4 bp4_0 bp4_1 bp4_2 bp4_3 bp4_4 bp4_5 bp4_6 bpu4 bpu4 bpu4 bpu4 bpz4 bpz4 bpz4 bpz4 bn4_0 bn4_1 bn4_2 bn4_3 bn4_4 bn4_5 bn4_6 bnu4 bnu4 bnu4 bnu4 bnz4 bnz4 bnz4 bnz4 phi_top vcm ck outp4 outn4 dec4 vdd vss slice
xslice5 bp5_0 bp5_1 bp5_2 bp5_3 bp5_4 bp5_5 bp5_6 bpu5 bpu5 bpu5 bpu5 bpu5 bpz5 bpz5 bpz5 bn5_0 bn5_1 bn5_2 bn5_3 bn5_4 bn5_5 bn5_6 bnu5 bnu5 bnu5 bnu5 bnu5 bnz5 bnz5 bnz5 phi_top vcm ck outp5 outn5 dec5 vdd vss slice
xslice6 bp6_0 bp6_1 bp6_2 bp6_3 bp6_4 bp6_5 bp6_6 bpu6 bpu6 bpu6 bpu6 bpu6 bpu6 bpz6 bpz6 bn6_0 bn6_1 bn6_2 bn6_3 bn6_4 bn6_5 bn6_6 bnu6 bnu6 bnu6 bnu6 bnu6 bnu6 bnz6 bnz6 phi_top vcm ck outp6 outn6 dec6 vdd vss slice
xslice7 bp7_0 bp7_1 bp7_2 bp7_3 bp7_4 bp7_5 bp7_6 bpu7 bpu7 bpu7 bpu7 bpu7 bpu7 bpu7 bpz7 bn7_0 bn7_1 bn7_2 bn7_3 bn7_4 bn7_5 bn7_6 bnu7 bnu7 bnu7 bnu7 bnu7 bnu7 bnu7 bnz7 phi_top vcm ck outp7 outn7 dec7 vdd vss slice

* Ready detector and comparator clock
xready outp1 outp2 outp3 outp4 outp5 outp6 outp7 outn1 outn2 outn3 outn4 outn5 outn6 outn7 rdy1 rdy2 rdy3 rdy4 rdy5 rdy6 rdy7 done idle vdd vss ready
xclkgen held en1 done c2 idle ck vdd vss clkgen

* Conversion logic
xlogic clk trk rst_n done idle tmo1 dec1 dec2 dec3 dec4 dec5 dec6 dec7 rdy1 rdy2 rdy3 rdy4 rdy5 rdy6 rdy7 en1 c2 g1_0 g1_1 g1_2 g1_3 g1_4 g1_5 g1_6 g2_0 g2_1 g2_2 g2_3 g2_4 g2_5 g2_6 g3_0 g3_1 g3_2 g3_3 g3_4 g3_5 g3_6 g4_0 g4_1 g4_2 g4_3 g4_4 g4_5 g4_6 g5_0 g5_1 g5_2 g5_3 g5_4 g5_5 g5_6 g6_0 g6_1 g6_2 g6_3 g6_4 g6_5 g6_6 g7_0 g7_1 g7_2 g7_3 g7_4 g7_5 g7_6 bu code0 code1 code2 code3 code4 code5 valid vdd sar_logic c2_lead={c2_lead}
.ends

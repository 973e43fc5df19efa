* ennsar3b converter

.include slice.sp

.subckt ennsar3b vinp vinn refp refn clk rst_n code0 code1 code2 code3 code4 code5 valid vdd vss

* Sampling clocks and bootstrapped gates
xsampclk clk vcm phi_top phi_trk en_drv held tmo1 vdd vss sampclk
xbootp vinp gp phi_trk vdd vss bootstrap
xbootn vinn gn phi_trk vdd vss bootstrap

* Common mode
xrefgen refp refn vcm vss refgen

* DAC drivers
xdrv1 b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b1_7 b1_8 b1_9 b1_10 b1_11 b1_12 b1_13 b1_14 en_drv gp gn vinp vinn bp1_0 bp1_1 bp1_2 bp1_3 bp1_4 bp1_5 bp1_6 bp1_7 bp1_8 bp1_9 bp1_10 bp1_11 bp1_12 bp1_13 bp1_14 bn1_0 bn1_1 bn1_2 bn1_3 bn1_4 bn1_5 bn1_6 bn1_7 bn1_8 bn1_9 bn1_10 bn1_11 bn1_12 bn1_13 bn1_14 refp refn vdd vss dac_driver
xdrv2 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 b2_7 b2_8 b2_9 b2_10 b2_11 b2_12 b2_13 b2_14 en_drv gp gn vinp vinn bp2_0 bp2_1 bp2_2 bp2_3 bp2_4 bp2_5 bp2_6 bp2_7 bp2_8 bp2_9 bp2_10 bp2_11 bp2_12 bp2_13 bp2_14 bn2_0 bn2_1 bn2_2 bn2_3 bn2_4 bn2_5 bn2_6 bn2_7 bn2_8 bn2_9 bn2_10 bn2_11 bn2_12 bn2_13 bn2_14 refp refn vdd vss dac_driver
xdrv3 b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b3_6 b3_7 b3_8 b3_9 b3_10 b3_11 b3_12 b3_13 b3_14 en_drv gp gn vinp vinn bp3_0 bp3_1 bp3_2 bp3_3 bp3_4 bp3_5 bp3_6 bp3_7 bp3_8 bp3_9 bp3_10 bp3_11 bp3_12 bp3_13 bp3_14 bn3_0 bn3_1 bn3_2 bn3_3 bn3_4 bn3_5 bn3_6 bn3_7 bn3_8 bn3_9 bn3_10 bn3_11 bn3_12 bn3_13 bn3_14 refp refn vdd vss dac_driver
xdrv4 b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 b4_6 b4_7 b4_8 b4_9 b4_10 b4_11 b4_12 b4_13 b4_14 en_drv gp gn vinp vinn bp4_0 bp4_1 bp4_2 bp4_3 bp4_4 bp4_5 bp4_6 bp4_7 bp4_8 bp4_9 bp4_10 bp4_11 bp4_12 bp4_13 bp4_14 bn4_0 bn4_1 bn4_2 bn4_3 bn4_4 bn4_5 bn4_6 bn4_7 bn4_8 bn4_9 bn4_10 bn4_11 bn4_12 bn4_13 bn4_14 refp refn vdd vss dac_driver
xdrv5 b5_0 b5_1 b5_2 b5_3 b5_4 b5_5 b5_6 b5_7 b5_8 b5_9 b5_10 b5_11 b5_12 b5_13 b5_14 en_drv gp gn vinp vinn bp5_0 bp5_1 bp5_2 bp5_3 bp5_4 bp5_5 bp5_6 bp5_7 bp5_8 bp5_9 bp5_10 bp5_11 bp5_12 bp5_13 bp5_14 bn5_0 bn5_1 bn5_2 bn5_3 bn5_4 bn5_5 bn5_6 bn5_7 bn5_8 bn5_9 bn5_10 bn5_11 bn5_12 bn5_13 bn5_14 refp refn vdd vss dac_driver
xdrv6 b6_0 b6_1 b6_2 b6_3 b6_4 b6_5 b6_6 b6_7 b6_8 b6_9 b6_10 b6_11 b6_12 b6_13 b6_14 en_drv gp gn vinp vinn bp6_0 bp6_1 bp6_2 bp6_3 bp6_4 bp6_5 bp6_6 bp6_7 bp6_8 bp6_9 bp6_10 bp6_11 bp6_12 bp6_13 bp6_14 bn6_0 bn6_1 bn6_2 bn6_3 bn6_4 bn6_5 bn6_6 bn6_7 bn6_8 bn6_9 bn6_10 bn6_11 bn6_12 bn6_13 bn6_14 refp refn vdd vss dac_driver
xdrv7 b7_0 b7_1 b7_2 b7_3 b7_4 b7_5 b7_6 b7_7 b7_8 b7_9 b7_10 b7_11 b7_12 b7_13 b7_14 en_drv gp gn vinp vinn bp7_0 bp7_1 bp7_2 bp7_3 bp7_4 bp7_5 bp7_6 bp7_7 bp7_8 bp7_9 bp7_10 bp7_11 bp7_12 bp7_13 bp7_14 bn7_0 bn7_1 bn7_2 bn7_3 bn7_4 bn7_5 bn7_6 bn7_7 bn7_8 bn7_9 bn7_10 bn7_11 bn7_12 bn7_13 bn7_14 refp refn vdd vss dac_driver

* Slices, DAC k compares against 8(k - 4) LSB in cycle 1
xslice1 bp1_0 bp1_1 bp1_2 bp1_3 bp1_4 bp1_5 bp1_6 bp1_7 bp1_8 bp1_9 bp1_10 bp1_11 bp1_12 bp1_13 bp1_14 bn1_0 bn1_1 bn1_2 bn1_3 bn1_4 bn1_5 bn1_6 bn1_7 bn1_8 bn1_9 bn1_10 bn1_11 bn1_12 bn1_13 bn1_14 phi_top vcm ck outp1 outn1 vdd vss slice
xslice2 bp2_0 bp2_1 bp2_2 bp2_3 bp2_4 bp2_5 bp2_6 bp2_7 bp2_8 bp2_9 bp2_10 bp2_11 bp2_12 bp2_13 bp2_14 bn2_0 bn2_1 bn2_2 bn2_3 bn2_4 bn2_5 bn2_6 bn2_7 bn2_8 bn2_9 bn2_10 bn2_11 bn2_12 bn2_13 bn2_14 phi_top vcm ck outp2 outn2 vdd vss slice
xslice3 bp3_0 bp3_1 bp3_2 bp3_3 bp3_4 bp3_5 bp3_6 bp3_7 bp3_8 bp3_9 bp3_10 bp3_11 bp3_12 bp3_13 bp3_14 bn3_0 bn3_1 bn3_2 bn3_3 bn3_4 bn3_5 bn3_6 bn3_7 bn3_8 bn3_9 bn3_10 bn3_11 bn3_12 bn3_13 bn3_14 phi_top vcm ck outp3 outn3 vdd vss slice
xslice4 bp4_0 bp4_1 bp4_2 bp4_3 bp4_4 bp4_5 bp4_6 bp4_7 bp4_8 bp4_9 bp4_10 bp4_11 bp4_12 bp4_13 bp4_14 bn4_0 bn4_1 bn4_2 bn4_3 bn4_4 bn4_5 bn4_6 bn4_7 bn4_8 bn4_9 bn4_10 bn4_11 bn4_12 bn4_13 bn4_14 phi_top vcm ck outp4 outn4 vdd vss slice
xslice5 bp5_0 bp5_1 bp5_2 bp5_3 bp5_4 bp5_5 bp5_6 bp5_7 bp5_8 bp5_9 bp5_10 bp5_11 bp5_12 bp5_13 bp5_14 bn5_0 bn5_1 bn5_2 bn5_3 bn5_4 bn5_5 bn5_6 bn5_7 bn5_8 bn5_9 bn5_10 bn5_11 bn5_12 bn5_13 bn5_14 phi_top vcm ck outp5 outn5 vdd vss slice
xslice6 bp6_0 bp6_1 bp6_2 bp6_3 bp6_4 bp6_5 bp6_6 bp6_7 bp6_8 bp6_9 bp6_10 bp6_11 bp6_12 bp6_13 bp6_14 bn6_0 bn6_1 bn6_2 bn6_3 bn6_4 bn6_5 bn6_6 bn6_7 bn6_8 bn6_9 bn6_10 bn6_11 bn6_12 bn6_13 bn6_14 phi_top vcm ck outp6 outn6 vdd vss slice
xslice7 bp7_0 bp7_1 bp7_2 bp7_3 bp7_4 bp7_5 bp7_6 bp7_7 bp7_8 bp7_9 bp7_10 bp7_11 bp7_12 bp7_13 bp7_14 bn7_0 bn7_1 bn7_2 bn7_3 bn7_4 bn7_5 bn7_6 bn7_7 bn7_8 bn7_9 bn7_10 bn7_11 bn7_12 bn7_13 bn7_14 phi_top vcm ck outp7 outn7 vdd vss slice

* Ready detector and comparator clock
xready outp1 outp2 outp3 outp4 outp5 outp6 outp7 outn1 outn2 outn3 outn4 outn5 outn6 outn7 rdy1 rdy2 rdy3 rdy4 rdy5 rdy6 rdy7 done idle vdd vss ready
xclkgen held en1 c2 done ck vdd vss clkgen

* Conversion logic
xlogic clk rst_n done idle tmo1 outn1 outn2 outn3 outn4 outn5 outn6 outn7 rdy1 rdy2 rdy3 rdy4 rdy5 rdy6 rdy7 en1 c2 b1_0 b1_1 b1_2 b1_3 b1_4 b1_5 b1_6 b1_7 b1_8 b1_9 b1_10 b1_11 b1_12 b1_13 b1_14 b2_0 b2_1 b2_2 b2_3 b2_4 b2_5 b2_6 b2_7 b2_8 b2_9 b2_10 b2_11 b2_12 b2_13 b2_14 b3_0 b3_1 b3_2 b3_3 b3_4 b3_5 b3_6 b3_7 b3_8 b3_9 b3_10 b3_11 b3_12 b3_13 b3_14 b4_0 b4_1 b4_2 b4_3 b4_4 b4_5 b4_6 b4_7 b4_8 b4_9 b4_10 b4_11 b4_12 b4_13 b4_14 b5_0 b5_1 b5_2 b5_3 b5_4 b5_5 b5_6 b5_7 b5_8 b5_9 b5_10 b5_11 b5_12 b5_13 b5_14 b6_0 b6_1 b6_2 b6_3 b6_4 b6_5 b6_6 b6_7 b6_8 b6_9 b6_10 b6_11 b6_12 b6_13 b6_14 b7_0 b7_1 b7_2 b7_3 b7_4 b7_5 b7_6 b7_7 b7_8 b7_9 b7_10 b7_11 b7_12 b7_13 b7_14 code0 code1 code2 code3 code4 code5 valid vdd sar_logic
.ends

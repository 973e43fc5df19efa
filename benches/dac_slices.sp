* Seven slices on the drivers' bottom plates

* The slices sit one level down, as in the converter, so that the initial state reaches the
* inner nodes of the extracted DAC units by the same names.
.subckt dac_slices bp1_0 bp1_1 bp1_2 bp1_3 bp1_4 bp1_5 bp1_6 bpu1 bpz1 bn1_0 bn1_1 bn1_2 bn1_3
+ bn1_4 bn1_5 bn1_6 bnu1 bnz1 outp1 outn1 dec1 bp2_0 bp2_1 bp2_2 bp2_3 bp2_4 bp2_5 bp2_6 bpu2 bpz2
+ bn2_0 bn2_1 bn2_2 bn2_3 bn2_4 bn2_5 bn2_6 bnu2 bnz2 outp2 outn2 dec2 bp3_0 bp3_1 bp3_2 bp3_3
+ bp3_4 bp3_5 bp3_6 bpu3 bpz3 bn3_0 bn3_1 bn3_2 bn3_3 bn3_4 bn3_5 bn3_6 bnu3 bnz3 outp3 outn3 dec3
+ bp4_0 bp4_1 bp4_2 bp4_3 bp4_4 bp4_5 bp4_6 bpu4 bpz4 bn4_0 bn4_1 bn4_2 bn4_3 bn4_4 bn4_5 bn4_6
+ bnu4 bnz4 outp4 outn4 dec4 bp5_0 bp5_1 bp5_2 bp5_3 bp5_4 bp5_5 bp5_6 bpu5 bpz5 bn5_0 bn5_1 bn5_2
+ bn5_3 bn5_4 bn5_5 bn5_6 bnu5 bnz5 outp5 outn5 dec5 bp6_0 bp6_1 bp6_2 bp6_3 bp6_4 bp6_5 bp6_6
+ bpu6 bpz6 bn6_0 bn6_1 bn6_2 bn6_3 bn6_4 bn6_5 bn6_6 bnu6 bnz6 outp6 outn6 dec6 bp7_0 bp7_1 bp7_2
+ bp7_3 bp7_4 bp7_5 bp7_6 bpu7 bpz7 bn7_0 bn7_1 bn7_2 bn7_3 bn7_4 bn7_5 bn7_6 bnu7 bnz7 outp7
+ outn7 dec7 phi_top vcm ck vdd

* The units U_1 .. U_k of DAC k share the plate bpu and the rest bpz, as in the converter.
xslice1 bp1_0 bp1_1 bp1_2 bp1_3 bp1_4 bp1_5 bp1_6 bpu1 bpz1 bpz1 bpz1 bpz1 bpz1 bpz1 bpz1 bn1_0 bn1_1 bn1_2 bn1_3 bn1_4 bn1_5 bn1_6 bnu1 bnz1 bnz1 bnz1 bnz1 bnz1 bnz1 bnz1 phi_top vcm ck outp1 outn1 dec1 vdd 0 slice
xslice2 bp2_0 bp2_1 bp2_2 bp2_3 bp2_4 bp2_5 bp2_6 bpu2 bpu2 bpz2 bpz2 bpz2 bpz2 bpz2 bpz2 bn2_0 bn2_1 bn2_2 bn2_3 bn2_4 bn2_5 bn2_6 bnu2 bnu2 bnz2 bnz2 bnz2 bnz2 bnz2 bnz2 phi_top vcm ck outp2 outn2 dec2 vdd 0 slice
xslice3 bp3_0 bp3_1 bp3_2 bp3_3 bp3_4 bp3_5 bp3_6 bpu3 bpu3 bpu3 bpz3 bpz3 bpz3 bpz3 bpz3 bn3_0 bn3_1 bn3_2 bn3_3 bn3_4 bn3_5 bn3_6 bnu3 bnu3 bnu3 bnz3 bnz3 bnz3 bnz3 bnz3 phi_top vcm ck outp3 outn3 dec3 vdd 0 slice
xslice4 bp4_0 bp4_1 bp4_2 bp4_3 bp4_4 bp4_5 bp4_6 bpu4 bpu4 bpu4 bpu4 bpz4 bpz4 bpz4 bpz4 bn4_0 bn4_1 bn4_2 bn4_3 bn4_4 bn4_5 bn4_6 bnu4 bnu4 bnu4 bnu4 bnz4 bnz4 bnz4 bnz4 phi_top vcm ck outp4 outn4 dec4 vdd 0 slice
xslice5 bp5_0 bp5_1 bp5_2 bp5_3 bp5_4 bp5_5 bp5_6 bpu5 bpu5 bpu5 bpu5 bpu5 bpz5 bpz5 bpz5 bn5_0 bn5_1 bn5_2 bn5_3 bn5_4 bn5_5 bn5_6 bnu5 bnu5 bnu5 bnu5 bnu5 bnz5 bnz5 bnz5 phi_top vcm ck outp5 outn5 dec5 vdd 0 slice
xslice6 bp6_0 bp6_1 bp6_2 bp6_3 bp6_4 bp6_5 bp6_6 bpu6 bpu6 bpu6 bpu6 bpu6 bpu6 bpz6 bpz6 bn6_0 bn6_1 bn6_2 bn6_3 bn6_4 bn6_5 bn6_6 bnu6 bnu6 bnu6 bnu6 bnu6 bnu6 bnz6 bnz6 phi_top vcm ck outp6 outn6 dec6 vdd 0 slice
xslice7 bp7_0 bp7_1 bp7_2 bp7_3 bp7_4 bp7_5 bp7_6 bpu7 bpu7 bpu7 bpu7 bpu7 bpu7 bpu7 bpz7 bn7_0 bn7_1 bn7_2 bn7_3 bn7_4 bn7_5 bn7_6 bnu7 bnu7 bnu7 bnu7 bnu7 bnu7 bnu7 bnz7 phi_top vcm ck outp7 outn7 dec7 vdd 0 slice
.ends

xdac bp1_0 bp1_1 bp1_2 bp1_3 bp1_4 bp1_5 bp1_6 bpu1 bpz1 bn1_0 bn1_1 bn1_2 bn1_3 bn1_4 bn1_5 bn1_6
+ bnu1 bnz1 outp1 outn1 dec1 bp2_0 bp2_1 bp2_2 bp2_3 bp2_4 bp2_5 bp2_6 bpu2 bpz2 bn2_0 bn2_1 bn2_2
+ bn2_3 bn2_4 bn2_5 bn2_6 bnu2 bnz2 outp2 outn2 dec2 bp3_0 bp3_1 bp3_2 bp3_3 bp3_4 bp3_5 bp3_6
+ bpu3 bpz3 bn3_0 bn3_1 bn3_2 bn3_3 bn3_4 bn3_5 bn3_6 bnu3 bnz3 outp3 outn3 dec3 bp4_0 bp4_1 bp4_2
+ bp4_3 bp4_4 bp4_5 bp4_6 bpu4 bpz4 bn4_0 bn4_1 bn4_2 bn4_3 bn4_4 bn4_5 bn4_6 bnu4 bnz4 outp4
+ outn4 dec4 bp5_0 bp5_1 bp5_2 bp5_3 bp5_4 bp5_5 bp5_6 bpu5 bpz5 bn5_0 bn5_1 bn5_2 bn5_3 bn5_4
+ bn5_5 bn5_6 bnu5 bnz5 outp5 outn5 dec5 bp6_0 bp6_1 bp6_2 bp6_3 bp6_4 bp6_5 bp6_6 bpu6 bpz6 bn6_0
+ bn6_1 bn6_2 bn6_3 bn6_4 bn6_5 bn6_6 bnu6 bnz6 outp6 outn6 dec6 bp7_0 bp7_1 bp7_2 bp7_3 bp7_4
+ bp7_5 bp7_6 bpu7 bpz7 bn7_0 bn7_1 bn7_2 bn7_3 bn7_4 bn7_5 bn7_6 bnu7 bnz7 outp7 outn7 dec7
+ phi_top vcm ck vdd dac_slices

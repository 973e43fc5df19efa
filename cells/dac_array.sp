* Capacitor DAC array

.subckt dac_array topp topn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 phi_top vcm vss

* P side groups G1 to G7, 8 Cu each
xgp1 topp bp0 dac_octet
xgp2 topp bp1 dac_octet
xgp3 topp bp2 dac_octet
xgp4 topp bp3 dac_octet
xgp5 topp bp4 dac_octet
xgp6 topp bp5 dac_octet
xgp7 topp bp6 dac_octet

* P side units U1 to U8
xup1 topp bp7 cap_cmim w=1.4u l=1.4u   ; Cu 3.2 fF, 0.7 % sigma from the kit's 1 % / sqrt(um^2)
xup2 topp bp8 cap_cmim w=1.4u l=1.4u
xup3 topp bp9 cap_cmim w=1.4u l=1.4u
xup4 topp bp10 cap_cmim w=1.4u l=1.4u
xup5 topp bp11 cap_cmim w=1.4u l=1.4u
xup6 topp bp12 cap_cmim w=1.4u l=1.4u
xup7 topp bp13 cap_cmim w=1.4u l=1.4u
xup8 topp bp14 cap_cmim w=1.4u l=1.4u

* N side groups G1 to G7, 8 Cu each
xgn1 topn bn0 dac_octet
xgn2 topn bn1 dac_octet
xgn3 topn bn2 dac_octet
xgn4 topn bn3 dac_octet
xgn5 topn bn4 dac_octet
xgn6 topn bn5 dac_octet
xgn7 topn bn6 dac_octet

* N side units U1 to U8
xun1 topn bn7 cap_cmim w=1.4u l=1.4u
xun2 topn bn8 cap_cmim w=1.4u l=1.4u
xun3 topn bn9 cap_cmim w=1.4u l=1.4u
xun4 topn bn10 cap_cmim w=1.4u l=1.4u
xun5 topn bn11 cap_cmim w=1.4u l=1.4u
xun6 topn bn12 cap_cmim w=1.4u l=1.4u
xun7 topn bn13 cap_cmim w=1.4u l=1.4u
xun8 topn bn14 cap_cmim w=1.4u l=1.4u

* Top-plate reset to vcm
* The switch opens first at the sampling edge and carries no signal, so its charge is the same on both sides.
xswp topp phi_top vcm vss sg13_lv_nmos w=8u l=0.13u   ; 150 ohm at ss_cold with phi_top boosted, counted in tau
xswn topn phi_top vcm vss sg13_lv_nmos w=8u l=0.13u

* Estimated wire loads
cwtp topp vss 8f   ; top-plate trunk through the common-centroid array
cwtn topn vss 8f
cwgp1 bp0 vss 2f   ; 8 Cu bottom-plate strap and leg drain
cwgp2 bp1 vss 2f
cwgp3 bp2 vss 2f
cwgp4 bp3 vss 2f
cwgp5 bp4 vss 2f
cwgp6 bp5 vss 2f
cwgp7 bp6 vss 2f
cwup1 bp7 vss 0.6f   ; unit strap
cwup2 bp8 vss 0.6f
cwup3 bp9 vss 0.6f
cwup4 bp10 vss 0.6f
cwup5 bp11 vss 0.6f
cwup6 bp12 vss 0.6f
cwup7 bp13 vss 0.6f
cwup8 bp14 vss 0.6f
cwgn1 bn0 vss 2f
cwgn2 bn1 vss 2f
cwgn3 bn2 vss 2f
cwgn4 bn3 vss 2f
cwgn5 bn4 vss 2f
cwgn6 bn5 vss 2f
cwgn7 bn6 vss 2f
cwun1 bn7 vss 0.6f
cwun2 bn8 vss 0.6f
cwun3 bn9 vss 0.6f
cwun4 bn10 vss 0.6f
cwun5 bn11 vss 0.6f
cwun6 bn12 vss 0.6f
cwun7 bn13 vss 0.6f
cwun8 bn14 vss 0.6f
.ends

* Group of eight units
.subckt dac_octet top bottom
xc1 top bottom cap_cmim w=1.4u l=1.4u
xc2 top bottom cap_cmim w=1.4u l=1.4u
xc3 top bottom cap_cmim w=1.4u l=1.4u
xc4 top bottom cap_cmim w=1.4u l=1.4u
xc5 top bottom cap_cmim w=1.4u l=1.4u
xc6 top bottom cap_cmim w=1.4u l=1.4u
xc7 top bottom cap_cmim w=1.4u l=1.4u
xc8 top bottom cap_cmim w=1.4u l=1.4u
.ends

* Comparator ready detector

.subckt ready outp1 outp2 outp3 outp4 outp5 outp6 outp7 outn1 outn2 outn3 outn4 outn5 outn6 outn7 rdy1 rdy2 rdy3 rdy4 rdy5 rdy6 rdy7 done idle vdd vss

* Decision flags
* The rising edge of rdy sets done, so the pull-ups are strong and the stacks minimum. The high
* trip point this gives is safe, because a comparator holds both outputs at vdd while it is
* metastable. Each stack is drawn twice with its inputs swapped, so outp and outn carry equal
* loads. The stacks make done fall at reset up to 0.4 ns after idle rises, which the clock
* generator allows for.
xrp1a rdy1 outp1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xrp1b rdy1 outn1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xrn1a rdy1 outp1 rs1 vss sg13_lv_nmos w=0.3u l=0.13u
xrn1b rs1 outn1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xrn1c rdy1 outn1 rt1 vss sg13_lv_nmos w=0.3u l=0.13u
xrn1d rt1 outp1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp2a rdy2 outp2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xrp2b rdy2 outn2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xrn2a rdy2 outp2 rs2 vss sg13_lv_nmos w=0.3u l=0.13u
xrn2b rs2 outn2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xrn2c rdy2 outn2 rt2 vss sg13_lv_nmos w=0.3u l=0.13u
xrn2d rt2 outp2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp3a rdy3 outp3 vdd vdd sg13_lv_pmos w=3u l=0.13u
xrp3b rdy3 outn3 vdd vdd sg13_lv_pmos w=3u l=0.13u
xrn3a rdy3 outp3 rs3 vss sg13_lv_nmos w=0.3u l=0.13u
xrn3b rs3 outn3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xrn3c rdy3 outn3 rt3 vss sg13_lv_nmos w=0.3u l=0.13u
xrn3d rt3 outp3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp4a rdy4 outp4 vdd vdd sg13_lv_pmos w=3u l=0.13u
xrp4b rdy4 outn4 vdd vdd sg13_lv_pmos w=3u l=0.13u
xrn4a rdy4 outp4 rs4 vss sg13_lv_nmos w=0.3u l=0.13u
xrn4b rs4 outn4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xrn4c rdy4 outn4 rt4 vss sg13_lv_nmos w=0.3u l=0.13u
xrn4d rt4 outp4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp5a rdy5 outp5 vdd vdd sg13_lv_pmos w=3u l=0.13u
xrp5b rdy5 outn5 vdd vdd sg13_lv_pmos w=3u l=0.13u
xrn5a rdy5 outp5 rs5 vss sg13_lv_nmos w=0.3u l=0.13u
xrn5b rs5 outn5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xrn5c rdy5 outn5 rt5 vss sg13_lv_nmos w=0.3u l=0.13u
xrn5d rt5 outp5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp6a rdy6 outp6 vdd vdd sg13_lv_pmos w=3u l=0.13u
xrp6b rdy6 outn6 vdd vdd sg13_lv_pmos w=3u l=0.13u
xrn6a rdy6 outp6 rs6 vss sg13_lv_nmos w=0.3u l=0.13u
xrn6b rs6 outn6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xrn6c rdy6 outn6 rt6 vss sg13_lv_nmos w=0.3u l=0.13u
xrn6d rt6 outp6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp7a rdy7 outp7 vdd vdd sg13_lv_pmos w=3u l=0.13u
xrp7b rdy7 outn7 vdd vdd sg13_lv_pmos w=3u l=0.13u
xrn7a rdy7 outp7 rs7 vss sg13_lv_nmos w=0.3u l=0.13u
xrn7b rs7 outn7 vss vss sg13_lv_nmos w=0.3u l=0.13u
xrn7c rdy7 outn7 rt7 vss sg13_lv_nmos w=0.3u l=0.13u
xrn7d rt7 outp7 vss vss sg13_lv_nmos w=0.3u l=0.13u

* All decided
* Each stack is drawn twice in opposite order, so the last flag to rise never has to
* discharge a whole stack of internal nodes alone.
xd4p1 dlow rdy1 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; weak, dlow only rises at reset
xd4p2 dlow rdy2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd4p3 dlow rdy3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd4p4 dlow rdy4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd4na1 dlow rdy1 d4a1 vss sg13_lv_nmos w=3u l=0.13u
xd4na2 d4a1 rdy2 d4a2 vss sg13_lv_nmos w=3u l=0.13u
xd4na3 d4a2 rdy3 d4a3 vss sg13_lv_nmos w=3u l=0.13u
xd4na4 d4a3 rdy4 vss vss sg13_lv_nmos w=3u l=0.13u
xd4nb4 dlow rdy4 d4b1 vss sg13_lv_nmos w=3u l=0.13u
xd4nb3 d4b1 rdy3 d4b2 vss sg13_lv_nmos w=3u l=0.13u
xd4nb2 d4b2 rdy2 d4b3 vss sg13_lv_nmos w=3u l=0.13u
xd4nb1 d4b3 rdy1 vss vss sg13_lv_nmos w=3u l=0.13u
xd3p5 dhigh rdy5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd3p6 dhigh rdy6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd3p7 dhigh rdy7 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd3na5 dhigh rdy5 d3a1 vss sg13_lv_nmos w=2.5u l=0.13u
xd3na6 d3a1 rdy6 d3a2 vss sg13_lv_nmos w=2.5u l=0.13u
xd3na7 d3a2 rdy7 vss vss sg13_lv_nmos w=2.5u l=0.13u
xd3nb7 dhigh rdy7 d3b1 vss sg13_lv_nmos w=2.5u l=0.13u
xd3nb6 d3b1 rdy6 d3b2 vss sg13_lv_nmos w=2.5u l=0.13u
xd3nb5 d3b2 rdy5 vss vss sg13_lv_nmos w=2.5u l=0.13u
xdop1 dor dlow vdd vdd sg13_lv_pmos w=10u l=0.13u   ; series pair sets the rising edge of done
xdop2 done dhigh dor vdd sg13_lv_pmos w=10u l=0.13u
xdon1 done dlow vss vss sg13_lv_nmos w=1u l=0.13u
xdon2 done dhigh vss vss sg13_lv_nmos w=1u l=0.13u

* None decided
* idle is the NOR of every flag, taken in two stages straight from the outputs: a NAND on the
* outputs of each pair of comparators, then a four-input NOR. The NANDs trip low, because
* their falling edge sets idle, and a metastable comparator keeps its outputs high anyway.
* The falling edge of idle is slower but must still come before the logic's coarse register
* arms cycle 2, done plus tseq after the decisions.
xg12p1 rg12 outp1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   ; idle must fall before the logic arms cycle 2
xg12p2 rg12 outn1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg12p3 rg12 outp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg12p4 rg12 outn2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg12na1 rg12 outp1 g12a1 vss sg13_lv_nmos w=2u l=0.13u
xg12na2 g12a1 outn1 g12a2 vss sg13_lv_nmos w=2u l=0.13u
xg12na3 g12a2 outp2 g12a3 vss sg13_lv_nmos w=2u l=0.13u
xg12na4 g12a3 outn2 vss vss sg13_lv_nmos w=2u l=0.13u
xg12nb1 rg12 outn1 g12b1 vss sg13_lv_nmos w=2u l=0.13u
xg12nb2 g12b1 outp1 g12b2 vss sg13_lv_nmos w=2u l=0.13u
xg12nb3 g12b2 outn2 g12b3 vss sg13_lv_nmos w=2u l=0.13u
xg12nb4 g12b3 outp2 vss vss sg13_lv_nmos w=2u l=0.13u
xg34p1 rg34 outp3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg34p2 rg34 outn3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg34p3 rg34 outp4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg34p4 rg34 outn4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg34na1 rg34 outp3 g34a1 vss sg13_lv_nmos w=2u l=0.13u
xg34na2 g34a1 outn3 g34a2 vss sg13_lv_nmos w=2u l=0.13u
xg34na3 g34a2 outp4 g34a3 vss sg13_lv_nmos w=2u l=0.13u
xg34na4 g34a3 outn4 vss vss sg13_lv_nmos w=2u l=0.13u
xg34nb1 rg34 outn3 g34b1 vss sg13_lv_nmos w=2u l=0.13u
xg34nb2 g34b1 outp3 g34b2 vss sg13_lv_nmos w=2u l=0.13u
xg34nb3 g34b2 outn4 g34b3 vss sg13_lv_nmos w=2u l=0.13u
xg34nb4 g34b3 outp4 vss vss sg13_lv_nmos w=2u l=0.13u
xg56p1 rg56 outp5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg56p2 rg56 outn5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg56p3 rg56 outp6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg56p4 rg56 outn6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg56na1 rg56 outp5 g56a1 vss sg13_lv_nmos w=2u l=0.13u
xg56na2 g56a1 outn5 g56a2 vss sg13_lv_nmos w=2u l=0.13u
xg56na3 g56a2 outp6 g56a3 vss sg13_lv_nmos w=2u l=0.13u
xg56na4 g56a3 outn6 vss vss sg13_lv_nmos w=2u l=0.13u
xg56nb1 rg56 outn5 g56b1 vss sg13_lv_nmos w=2u l=0.13u
xg56nb2 g56b1 outp5 g56b2 vss sg13_lv_nmos w=2u l=0.13u
xg56nb3 g56b2 outn6 g56b3 vss sg13_lv_nmos w=2u l=0.13u
xg56nb4 g56b3 outp6 vss vss sg13_lv_nmos w=2u l=0.13u
xg7p1 rg7 outp7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg7p2 rg7 outn7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg7na1 rg7 outp7 g7a1 vss sg13_lv_nmos w=2u l=0.13u
xg7na2 g7a1 outn7 vss vss sg13_lv_nmos w=2u l=0.13u
xg7nb1 rg7 outn7 g7b1 vss sg13_lv_nmos w=2u l=0.13u
xg7nb2 g7b1 outp7 vss vss sg13_lv_nmos w=2u l=0.13u
xidpa1 ia1 rg12 vdd vdd sg13_lv_pmos w=8u l=0.13u   ; two stacks of opposite order set the rising edge of idle
xidpa2 ia2 rg34 ia1 vdd sg13_lv_pmos w=8u l=0.13u
xidpa3 ia3 rg56 ia2 vdd sg13_lv_pmos w=8u l=0.13u
xidpa4 idle rg7 ia3 vdd sg13_lv_pmos w=8u l=0.13u
xidpb1 ib1 rg7 vdd vdd sg13_lv_pmos w=8u l=0.13u
xidpb2 ib2 rg56 ib1 vdd sg13_lv_pmos w=8u l=0.13u
xidpb3 ib3 rg34 ib2 vdd sg13_lv_pmos w=8u l=0.13u
xidpb4 idle rg12 ib3 vdd sg13_lv_pmos w=8u l=0.13u
xidn1 idle rg12 vss vss sg13_lv_nmos w=1u l=0.13u
xidn2 idle rg34 vss vss sg13_lv_nmos w=1u l=0.13u
xidn3 idle rg56 vss vss sg13_lv_nmos w=1u l=0.13u
xidn4 idle rg7 vss vss sg13_lv_nmos w=1u l=0.13u

* Estimated wire loads
cwdlow dlow vss 2f
cwdhigh dhigh vss 2f
cwrg12 rg12 vss 2f
cwrg34 rg34 vss 2f
cwrg56 rg56 vss 2f
cwrg7 rg7 vss 2f
.ends

* Comparator ready detector

.subckt ready outp1 outp2 outp3 outp4 outp5 outp6 outp7 outn1 outn2 outn3 outn4 outn5 outn6 outn7 rdy1 rdy2 rdy3 rdy4 rdy5 rdy6 rdy7 done idle vdd vss

* Decision flags
* rdy is the critical edge in both directions, so the stack and the pull-ups are sized alike.
* Each stack is drawn twice with its inputs swapped, so outp and outn carry equal loads and
* neither side of a comparator sees a different trip point.
xrp1a rdy1 outp1 vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrp1b rdy1 outn1 vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrn1a rdy1 outp1 rs1 vss sg13_lv_nmos w=2u l=0.13u
xrn1b rs1 outn1 vss vss sg13_lv_nmos w=2u l=0.13u
xrn1c rdy1 outn1 rt1 vss sg13_lv_nmos w=2u l=0.13u
xrn1d rt1 outp1 vss vss sg13_lv_nmos w=2u l=0.13u
xrp2a rdy2 outp2 vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrp2b rdy2 outn2 vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrn2a rdy2 outp2 rs2 vss sg13_lv_nmos w=2u l=0.13u
xrn2b rs2 outn2 vss vss sg13_lv_nmos w=2u l=0.13u
xrn2c rdy2 outn2 rt2 vss sg13_lv_nmos w=2u l=0.13u
xrn2d rt2 outp2 vss vss sg13_lv_nmos w=2u l=0.13u
xrp3a rdy3 outp3 vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrp3b rdy3 outn3 vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrn3a rdy3 outp3 rs3 vss sg13_lv_nmos w=2u l=0.13u
xrn3b rs3 outn3 vss vss sg13_lv_nmos w=2u l=0.13u
xrn3c rdy3 outn3 rt3 vss sg13_lv_nmos w=2u l=0.13u
xrn3d rt3 outp3 vss vss sg13_lv_nmos w=2u l=0.13u
xrp4a rdy4 outp4 vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrp4b rdy4 outn4 vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrn4a rdy4 outp4 rs4 vss sg13_lv_nmos w=2u l=0.13u
xrn4b rs4 outn4 vss vss sg13_lv_nmos w=2u l=0.13u
xrn4c rdy4 outn4 rt4 vss sg13_lv_nmos w=2u l=0.13u
xrn4d rt4 outp4 vss vss sg13_lv_nmos w=2u l=0.13u
xrp5a rdy5 outp5 vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrp5b rdy5 outn5 vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrn5a rdy5 outp5 rs5 vss sg13_lv_nmos w=2u l=0.13u
xrn5b rs5 outn5 vss vss sg13_lv_nmos w=2u l=0.13u
xrn5c rdy5 outn5 rt5 vss sg13_lv_nmos w=2u l=0.13u
xrn5d rt5 outp5 vss vss sg13_lv_nmos w=2u l=0.13u
xrp6a rdy6 outp6 vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrp6b rdy6 outn6 vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrn6a rdy6 outp6 rs6 vss sg13_lv_nmos w=2u l=0.13u
xrn6b rs6 outn6 vss vss sg13_lv_nmos w=2u l=0.13u
xrn6c rdy6 outn6 rt6 vss sg13_lv_nmos w=2u l=0.13u
xrn6d rt6 outp6 vss vss sg13_lv_nmos w=2u l=0.13u
xrp7a rdy7 outp7 vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrp7b rdy7 outn7 vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrn7a rdy7 outp7 rs7 vss sg13_lv_nmos w=2u l=0.13u
xrn7b rs7 outn7 vss vss sg13_lv_nmos w=2u l=0.13u
xrn7c rdy7 outn7 rt7 vss sg13_lv_nmos w=2u l=0.13u
xrn7d rt7 outp7 vss vss sg13_lv_nmos w=2u l=0.13u

* All decided
xd4p1 dlow rdy1 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; weak, done only falls at reset
xd4p2 dlow rdy2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd4p3 dlow rdy3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd4p4 dlow rdy4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd4n1 dlow rdy1 ds1 vss sg13_lv_nmos w=8u l=0.13u   ; four-high stack
xd4n2 ds1 rdy2 ds2 vss sg13_lv_nmos w=8u l=0.13u
xd4n3 ds2 rdy3 ds3 vss sg13_lv_nmos w=8u l=0.13u
xd4n4 ds3 rdy4 vss vss sg13_lv_nmos w=8u l=0.13u
xd3p5 dhigh rdy5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd3p6 dhigh rdy6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd3p7 dhigh rdy7 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd3n5 dhigh rdy5 ds5 vss sg13_lv_nmos w=7u l=0.13u
xd3n6 ds5 rdy6 ds6 vss sg13_lv_nmos w=7u l=0.13u
xd3n7 ds6 rdy7 vss vss sg13_lv_nmos w=7u l=0.13u
xdop1 dor dlow vdd vdd sg13_lv_pmos w=16u l=0.13u   ; series pair sets the rising edge of done
xdop2 done dhigh dor vdd sg13_lv_pmos w=16u l=0.13u
xdon1 done dlow vss vss sg13_lv_nmos w=2u l=0.13u
xdon2 done dhigh vss vss sg13_lv_nmos w=2u l=0.13u

* None decided
xq12p1 q12s rdy1 vdd vdd sg13_lv_pmos w=5u l=0.13u   ; series pair, rises at reset
xq12p2 q12 rdy2 q12s vdd sg13_lv_pmos w=5u l=0.13u
xq12n1 q12 rdy1 vss vss sg13_lv_nmos w=1u l=0.13u
xq12n2 q12 rdy2 vss vss sg13_lv_nmos w=1u l=0.13u
xq34p1 q34s rdy3 vdd vdd sg13_lv_pmos w=5u l=0.13u
xq34p2 q34 rdy4 q34s vdd sg13_lv_pmos w=5u l=0.13u
xq34n1 q34 rdy3 vss vss sg13_lv_nmos w=1u l=0.13u
xq34n2 q34 rdy4 vss vss sg13_lv_nmos w=1u l=0.13u
xq56p1 q56s rdy5 vdd vdd sg13_lv_pmos w=5u l=0.13u
xq56p2 q56 rdy6 q56s vdd sg13_lv_pmos w=5u l=0.13u
xq56n1 q56 rdy5 vss vss sg13_lv_nmos w=1u l=0.13u
xq56n2 q56 rdy6 vss vss sg13_lv_nmos w=1u l=0.13u
xq7p q7 rdy7 vdd vdd sg13_lv_pmos w=2.5u l=0.13u   ; pads the odd input to the same depth
xq7n q7 rdy7 vss vss sg13_lv_nmos w=1u l=0.13u
xh14p1 h14 q12 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xh14p2 h14 q34 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xh14n1 h14 q12 h14s vss sg13_lv_nmos w=4u l=0.13u   ; stack sets the falling edge
xh14n2 h14s q34 vss vss sg13_lv_nmos w=4u l=0.13u
xh57p1 h57 q56 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xh57p2 h57 q7 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xh57n1 h57 q56 h57s vss sg13_lv_nmos w=4u l=0.13u
xh57n2 h57s q7 vss vss sg13_lv_nmos w=4u l=0.13u
xidp1 ior h14 vdd vdd sg13_lv_pmos w=8u l=0.13u   ; series pair sets the rising edge of idle
xidp2 idle h57 ior vdd sg13_lv_pmos w=8u l=0.13u
xidn1 idle h14 vss vss sg13_lv_nmos w=1.5u l=0.13u
xidn2 idle h57 vss vss sg13_lv_nmos w=1.5u l=0.13u
.ends

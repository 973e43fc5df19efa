* Bootstrapped gate driver

.subckt bootstrap vin gate phi vdd vss

* Hold phase clock
xphibp phib phi vdd vdd sg13_lv_pmos w=2u l=0.13u
xphibn phib phi vss vss sg13_lv_nmos w=1u l=0.13u

* Boost capacitor
* 2 pF against about 0.35 pF of leg gates and wiring keeps the boost near 0.85 vdd.
xcboost top bottom cap_cmim w=36u l=36u

* Recharge in hold
* The PMOS wells sit on the boosted node so that no junction forward-biases in track.
xcharge vdd gate top top sg13_lv_pmos w=4u l=0.13u
xground bottom phib vss vss sg13_lv_nmos w=8u l=0.13u   ; drops the top plate before the pass gate lifts

* Gate pull-down
* The cascode on vdd keeps the lower device below 1.45 V when the gate sits at vin + vdd.
* Its source is held at vdd in track, because leakage would otherwise let it sag well below
* vdd - Vt and put more than 1.45 V across the cascode at the top of the input range.
xcascode gate vdd mid vss sg13_lv_nmos w=12u l=0.13u
xoff mid phib vss vss sg13_lv_nmos w=12u l=0.13u
xmidhold mid phib vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* Track switches
* The pass PMOS gate is first pulled to the grounded bottom plate and then follows vin,
* so it never sees more than vdd across its oxide.
xpass top pgate gate top sg13_lv_pmos w=8u l=0.13u
xpgateup top gate pgate top sg13_lv_pmos w=3u l=0.13u
xpgatecasc pgate vdd kick vss sg13_lv_nmos w=6u l=0.13u   ; overpowers the pgate pull-up at track entry
xpgatekick kick phi bottom vss sg13_lv_nmos w=6u l=0.13u
xpgatehold pgate gate bottom vss sg13_lv_nmos w=0.3u l=0.5u   ; weak, so the pull-up wins at hold entry
xinput vin gate bottom vss sg13_lv_nmos w=8u l=0.13u

* Estimated wire loads
cwgate gate vss 40f   ; gate line to seven drivers
cwtop top vss 5f
.ends

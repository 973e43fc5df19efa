* Bootstrapped gate driver

.subckt bootstrap vin gate phi vdd vss

* Hold phase clock
xphibp phib phi vdd vdd sg13_lv_pmos w=4u l=0.13u
xphibn phib phi vss vss sg13_lv_nmos w=2u l=0.13u

* Bottom-plate ground
* The bottom plate stays grounded for a few tens of ps after phi rises, while the pass gate
* shares the top plate's charge with the gate line. Released at once, it is dragged 0.4 V
* below ground and forward-biases its junctions.
xphid1p phidb phi vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xphid1n phidb phi vss vss sg13_lv_nmos w=0.3u l=0.13u
xphid2p phid phidb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xphid2n phid phidb vss vss sg13_lv_nmos w=0.3u l=0.13u
xgnda groundon phi vdd vdd sg13_lv_pmos w=6u l=0.13u
xgndb groundon phid vdd vdd sg13_lv_pmos w=6u l=0.13u
xgndc groundon phi gndx vss sg13_lv_nmos w=6u l=0.13u
xgndd gndx phid vss vss sg13_lv_nmos w=6u l=0.13u

* Boost capacitor
* 2 pF against about 0.35 pF of leg gates and wiring keeps the boost near 0.85 vdd.
xcboost top bottom cap_cmim w=36u l=36u

* Recharge in hold
* The PMOS wells sit on the boosted node so that no junction forward-biases in track.
xcharge vdd gate top top sg13_lv_pmos w=4u l=0.13u
xground bottom groundon vss vss sg13_lv_nmos w=20u l=0.13u   ; carries the gate line's charging current at track entry

* Gate pull-down
* The cascode on vdd keeps the lower device below 1.45 V when the gate sits at vin + vdd.
* It is three times wider than the switch below it, so at hold entry the switch limits the
* current and the cascode source stays near vdd - Vt until the gate has come down.
* Its source is held at vdd in track, because leakage would otherwise let it sag well below
* vdd - Vt and put more than 1.45 V across the cascode at the top of the input range.
xcascode gate vdd mid vss sg13_lv_nmos w=24u l=0.13u
xoff mid phib vss vss sg13_lv_nmos w=8u l=0.13u
xmidhold mid phib vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* Track switches
* The pass PMOS gate is first pulled to the grounded bottom plate and then follows vin,
* so it never sees more than vdd across its oxide.
xpass top pgate gate top sg13_lv_pmos w=16u l=0.13u   ; charges about 0.2 pF of leg gates and wiring
xpgateup top gate pgate top sg13_lv_pmos w=3u l=0.13u
xpgatecasc pgate vdd kick vss sg13_lv_nmos w=8u l=0.13u   ; overpowers the pgate pull-up at track entry
xpgatekick kick phi bottom vss sg13_lv_nmos w=8u l=0.13u
xpgatehold pgate gate bottom vss sg13_lv_nmos w=0.3u l=0.5u   ; weak, so the pull-up wins at hold entry
xinput vin gate bottom vss sg13_lv_nmos w=12u l=0.13u

* Estimated wire loads
cwgate gate vss 40f   ; gate line to seven drivers
cwtop top vss 5f
.ends

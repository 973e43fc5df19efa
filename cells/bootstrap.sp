* Bootstrapped gate driver

.subckt bootstrap vin gate phi vdd vss

* Hold phase clock
xphibp phib phi vdd vdd sg13_lv_pmos w=6u l=0.13u
xphibn phib phi vss vss sg13_lv_nmos w=4u l=0.13u

* Bottom-plate ground, delayed on both edges
* At track entry the ground lets go only once the kick has pulled the pass gate down and the
* pass gate has lifted the gate line. A bottom plate that rose first would lift the top plate
* and let the pass gate's pull-up latch it off. At hold entry it grips only once the gate
* line has started down, because a top plate dropped below the gate line forward-biases the
* pass gate's drain.
xgnd1p phid1 phi vdd vdd sg13_lv_pmos w=1u l=0.13u
xgnd1n phid1 phi vss vss sg13_lv_nmos w=0.5u l=0.13u
xgnd2p phid2 phid1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xgnd2n phid2 phid1 vss vss sg13_lv_nmos w=2u l=0.13u
xgnd3p groundon phid2 vdd vdd sg13_lv_pmos w=8u l=0.13u   ; drives the ground switch and the input PMOS
xgnd3n groundon phid2 vss vss sg13_lv_nmos w=4u l=0.13u

* Boost capacitor
* 2 pF against about 0.45 pF of leg gates and wiring keeps the boost near 0.85 vdd.
xcboost top bottom cap_cmim w=36u l=36u

* Well of the boosted PMOS
* The top plate drops below vdd at both edges, by the charge it gives the gate line, so the
* PMOS around it sit in a well that follows the higher of vdd and the top plate. The well is
* tied to vdd in hold as the top plate is, because with a low input the top plate stays
* within a threshold of vdd and neither switch would ever charge the well.
xwellvdd well top vdd well sg13_lv_pmos w=3u l=0.13u
xwelltop well vdd top well sg13_lv_pmos w=3u l=0.13u
xwellhold well gate vdd well sg13_lv_pmos w=0.5u l=0.13u

* Recharge in hold
xcharge vdd gate top well sg13_lv_pmos w=4u l=0.13u
xground bottom groundon vss vss sg13_lv_nmos w=20u l=0.13u   ; carries the gate line's charging current at track entry

* Gate pull-down and precharge
* The cascode on vdd keeps the lower device below 1.45 V when the gate sits at vin + vdd.
* It is six times wider than the switch below it, so at hold entry the switch limits the
* current and the cascode source stays near vdd - Vt until the gate has come down.
* Its source is held at vdd in track, because leakage would otherwise let it sag well below
* vdd - Vt and put more than 1.45 V across the cascode at the top of the input range.
* The same PMOS precharges the gate line through the cascode to vdd - Vt at track entry, so
* the top plate gives it less charge and drags the grounded bottom plate less far below
* ground. No device on the gate line has its gate on phi, because phi reaches ground at hold
* entry while the gate line is still boosted.
xcascode gate vdd mid vss sg13_lv_nmos w=32u l=0.13u
xoff mid phib vss vss sg13_lv_nmos w=5u l=0.13u
xmidhold mid phib vdd vdd sg13_lv_pmos w=12u l=0.13u   ; also the gate line's precharge

* Pass gate control
* In track the pass PMOS gate follows the bottom plate, so it never sees more than vdd across
* its oxide. At hold entry it is lifted to vdd straight from phi, before the gate line comes
* down. Left to the gate line alone, it was coupled 0.17 V below ground and put 1.49 V on the
* cascode's oxide at ff_cold.
xpass top pgate gate well sg13_lv_pmos w=24u l=0.13u ng=2   ; charges the gate line within about 0.1 ns at ss
xpgateup top gate pgate well sg13_lv_pmos w=3u l=0.13u
xpgatehigh vdd phi pgate well sg13_lv_pmos w=4u l=0.13u
xpgatecasc pgate vdd kick vss sg13_lv_nmos w=8u l=0.13u   ; overpowers the pgate pull-ups at track entry
xpgatekick kick phi bottom vss sg13_lv_nmos w=8u l=0.13u
xpgatehold pgate gate bottom vss sg13_lv_nmos w=0.3u l=0.5u   ; weak, so the pull-ups win at hold entry

* Bottom plate to the input
* The boosted NMOS passes the low end of the input range. The PMOS passes the high end,
* where the boosted NMOS only conducts once the boost has built up, and the NMOS on the
* delayed clock holds a low input's bottom plate up while the ground lets go.
xinput vin gate bottom vss sg13_lv_nmos w=12u l=0.13u
xinputn vin phid2 bottom vss sg13_lv_nmos w=1.5u l=0.13u
xinputp vin groundon bottom vdd sg13_lv_pmos w=6u l=0.13u

* Estimated wire loads
cwgate gate vss 40f   ; gate line to seven drivers
cwtop top vss 5f
cwwell well vss 10f   ; n-well of the boosted PMOS to substrate
.ends

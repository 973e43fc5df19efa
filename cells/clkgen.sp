* Comparator clock generator

.subckt clkgen held en1 c2 done ck vdd vss

* Settling delay on held
* Slightly long devices give about 0.19 ns at tt. The chain is left to slow down at the slow
* corners, as the DAC drivers it waits for do.
xd1n h1 held vss vss sg13_lv_nmos w=0.5u l=0.15u
xd1p h1 held vdd vdd sg13_lv_pmos w=1u l=0.15u
xd2n h2 h1 vss vss sg13_lv_nmos w=0.5u l=0.15u
xd2p h2 h1 vdd vdd sg13_lv_pmos w=1u l=0.15u
xd3n h3 h2 vss vss sg13_lv_nmos w=0.5u l=0.15u
xd3p h3 h2 vdd vdd sg13_lv_pmos w=1u l=0.15u
xd4n hd h3 vss vss sg13_lv_nmos w=2u l=0.13u
xd4p hd h3 vdd vdd sg13_lv_pmos w=4u l=0.13u

* Cycle-1 gate
* held itself is an input, so ck drops as soon as held falls and cannot pulse in track
* when en1 returns before the delayed held has fallen. done is an input too, so ck falls
* without waiting for the logic to drop en1, which holds it low once done has gone.
xdoneinvp doneb done vdd vdd sg13_lv_pmos w=2u l=0.13u
xdoneinvn doneb done vss vss sg13_lv_nmos w=1u l=0.13u
xg1n1 g1 hd g1s vss sg13_lv_nmos w=12u l=0.13u
xg1n2 g1s en1 g1t vss sg13_lv_nmos w=12u l=0.13u
xg1n3 g1t held g1u vss sg13_lv_nmos w=12u l=0.13u
xg1n4 g1u doneb vss vss sg13_lv_nmos w=12u l=0.13u
xg1p1 g1 hd vdd vdd sg13_lv_pmos w=6u l=0.13u
xg1p2 g1 en1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xg1p3 g1 held vdd vdd sg13_lv_pmos w=6u l=0.13u
xg1p4 g1 doneb vdd vdd sg13_lv_pmos w=6u l=0.13u

* Cycle-2 input
xc2n c2b c2 vss vss sg13_lv_nmos w=8u l=0.13u
xc2p c2b c2 vdd vdd sg13_lv_pmos w=16u l=0.13u

* Clock driver
* ck = NAND(g1, c2b) drives the seven comparator clock buffers and the trunk, about 0.12 pF.
xckn1 ck g1 cks vss sg13_lv_nmos w=24u l=0.13u
xckn2 cks c2b vss vss sg13_lv_nmos w=24u l=0.13u
xckp1 ck g1 vdd vdd sg13_lv_pmos w=30u l=0.13u
xckp2 ck c2b vdd vdd sg13_lv_pmos w=30u l=0.13u
.ends

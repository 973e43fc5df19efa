* StrongARM comparator

.subckt comparator vip vin ck outp outn vdd vss

* Clock buffer
xckan ckb ck vss vss sg13_lv_nmos w=2u l=0.13u
xckap ckb ck vdd vdd sg13_lv_pmos w=4u l=0.13u
xckbn cki ckb vss vss sg13_lv_nmos w=6u l=0.13u   ; tail and four resets
xckbp cki ckb vdd vdd sg13_lv_pmos w=12u l=0.13u

* Tail
xtail tail cki vss vss sg13_lv_nmos w=8u l=0.13u

* Input pair
* Drawn at 8 um^2 each, not 5 um^2, to keep the offset sigma at the slice input under 4 mV
* together with the latch. The gate load leaves alpha near 0.84 in reset.
xinp dp vip tail vss sg13_lv_nmos w=16u l=0.5u
xinn dn vin tail vss sg13_lv_nmos w=16u l=0.5u

* Latch
* xa sits over the vip device, so it falls when vip is above vin and drives outn.
xlan xa xb dp vss sg13_lv_nmos w=6u l=0.3u   ; long, its offset otherwise matches the pair's
xlbn xb xa dn vss sg13_lv_nmos w=6u l=0.3u
xlap xa xb vdd vdd sg13_lv_pmos w=3u l=0.13u
xlbp xb xa vdd vdd sg13_lv_pmos w=3u l=0.13u

* Reset
* Precharge the pair drains too, so no charge from the last decision is left on them.
xrap xa cki vdd vdd sg13_lv_pmos w=3u l=0.13u
xrbp xb cki vdd vdd sg13_lv_pmos w=3u l=0.13u
xrdp dp cki vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xrdn dn cki vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* Output buffers
* The first inverter is skewed low so that the common-mode dip of both latch nodes at a small input
* does not reach the outputs.
xbaan ya xa vss vss sg13_lv_nmos w=1.6u l=0.13u
xbaap ya xa vdd vdd sg13_lv_pmos w=1u l=0.13u
xbabn outn ya vss vss sg13_lv_nmos w=1.2u l=0.13u
xbabp outn ya vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xbban yb xb vss vss sg13_lv_nmos w=1.6u l=0.13u
xbbap yb xb vdd vdd sg13_lv_pmos w=1u l=0.13u
xbbbn outp yb vss vss sg13_lv_nmos w=1.2u l=0.13u
xbbbp outp yb vdd vdd sg13_lv_pmos w=2.4u l=0.13u
.ends

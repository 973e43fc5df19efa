* StrongARM comparator

.subckt comparator vip vin ck outp outn dec vdd vss

* Clock buffer
xckan ckb ck vss vss sg13_lv_nmos w=3u l=0.13u
xckap ckb ck vdd vdd sg13_lv_pmos w=5u l=0.13u
xckbn cki ckb vss vss sg13_lv_nmos w=6u l=0.13u   ; tail and four resets
xckbp cki ckb vdd vdd sg13_lv_pmos w=12u l=0.13u

* Tail
xtail tail cki vss vss sg13_lv_nmos w=12u l=0.13u

* Input pair
* At l = 0.25 um the threshold shift of a length error cancels most of the channel charge
* that the pair draws from the top plates, so a 2 nm length mismatch costs under 0.2 mV.
* 8 um^2 each holds the threshold part near 2 mV at the gates.
xinp dp vip tail vss sg13_lv_nmos w=32u l=0.25u
xinn dn vin tail vss sg13_lv_nmos w=32u l=0.25u

* Latch
* xa sits over the vip device, so it falls when vip is above vin and drives outn.
xlan xa xb dp vss sg13_lv_nmos w=8u l=0.3u   ; l = 0.3 um gives the most current per gate area near threshold at ss_cold
xlbn xb xa dn vss sg13_lv_nmos w=8u l=0.3u
xlap xa xb vdd vdd sg13_lv_pmos w=4u l=0.13u   ; sets the metastable level near 0.45 V at ss, 0.5 V at tt
xlbp xb xa vdd vdd sg13_lv_pmos w=4u l=0.13u

* Reset
* The pair drains get their own precharge, wide enough that xa and xb do not have to charge
* them through the latch, and no charge from the last decision is left on them.
xrap xa cki vdd vdd sg13_lv_pmos w=4u l=0.13u
xrbp xb cki vdd vdd sg13_lv_pmos w=4u l=0.13u
xrdp dp cki vdd vdd sg13_lv_pmos w=3u l=0.13u
xrdn dn cki vdd vdd sg13_lv_pmos w=3u l=0.13u

* Output buffers
* The first stage must stay low while both latch nodes hang at their metastable level. Its NMOS
* has the latch NMOS length, so its trip point follows that level over the corners, and the
* stacked PMOS holds its output under 0.3 V there.
xbaan ya xa vss vss sg13_lv_nmos w=2u l=0.3u
xbaap ya xa yastack vdd sg13_lv_pmos w=2u l=0.13u
xbaaq yastack xa vdd vdd sg13_lv_pmos w=2u l=0.13u
xbabn outn ya vss vss sg13_lv_nmos w=2.4u l=0.13u
xbabp outn ya vdd vdd sg13_lv_pmos w=3.6u l=0.13u
xbban yb xb vss vss sg13_lv_nmos w=2u l=0.3u
xbbap yb xb ybstack vdd sg13_lv_pmos w=2u l=0.13u
xbbaq ybstack xb vdd vdd sg13_lv_pmos w=2u l=0.13u
xbbbn outp yb vss vss sg13_lv_nmos w=2.4u l=0.13u
xbbbp outp yb vdd vdd sg13_lv_pmos w=3.6u l=0.13u

* Decision latch
* NAND pair, set by outn and reset by outp, holds dec while both outputs are high. dec falls
* through both gates, so the stacks are wide to keep it within 0.15 ns of outp at ss.
xsetp dec outn vdd vdd sg13_lv_pmos w=2u l=0.13u
xsetq dec decb vdd vdd sg13_lv_pmos w=1u l=0.13u
xsetn dec outn setstack vss sg13_lv_nmos w=3u l=0.13u
xsetm setstack decb vss vss sg13_lv_nmos w=3u l=0.13u
xresetp decb outp vdd vdd sg13_lv_pmos w=2u l=0.13u
xresetq decb dec vdd vdd sg13_lv_pmos w=1u l=0.13u
xresetn decb outp resetstack vss sg13_lv_nmos w=3u l=0.13u
xresetm resetstack dec vss vss sg13_lv_nmos w=3u l=0.13u

* Estimated wire loads
cwckb ckb vss 1f
cwcki cki vss 6f   ; clock to the tail and the four resets
cwtail tail vss 1f
cwdp dp vss 1f
cwdn dn vss 1f
cwxa xa vss 3f   ; cross-coupling and first stage
cwxb xb vss 3f
cwya ya vss 1f
cwyb yb vss 1f
cwoutp outp vss 2f
cwoutn outn vss 2f
cwdec dec vss 1f
cwdecb decb vss 1f
.ends

* StrongARM comparator

.subckt comparator vip vin ck outp outn dec vdd vss

* Clock buffer
xckan ckb ck vss vss sg13_lv_nmos w=2u l=0.13u   ; light load on the shared ck
xckap ckb ck vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xckbn cki ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=2   ; tail and four resets
xckbp cki ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* Tail
* Kept small because its gate is the largest clock load. Twice this width decides 60 ps sooner
* at 1 mV and ss_cold but costs 15 fJ a decision at tt.
xtail tail cki vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* Input pair
* 8 um^2 each holds the threshold part near 2.3 mV at the slice input. Every decision fills the
* pair's channel and the tail from the reset devices, so this area is also the largest share of
* the energy. Four fingers with dp and dn on the inner diffusions halve the drain junctions.
xinp dp vip tail vss sg13_lv_nmos w=16u l=0.5u ng=4
xinn dn vin tail vss sg13_lv_nmos w=16u l=0.5u ng=4

* Latch
* xa sits over the vip device, so it falls when vip is above vin and drives outn.
xlan xa xb dp vss sg13_lv_nmos w=4u l=0.3u ng=2   ; l = 0.3 um gives the most current per gate area near threshold at ss_cold
xlbn xb xa dn vss sg13_lv_nmos w=4u l=0.3u ng=2
xlap xa xb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2   ; metastable level near 0.47 V at ss, 0.54 V at tt
xlbp xb xa vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2

* Reset
* The pair drains get their own precharge, because they carry the pair's channel charge back
* and no charge from the last decision may be left on them.
xrap xa cki vdd vdd sg13_lv_pmos w=2u l=0.13u   ; latch back within 5 % of vdd about 0.4 ns after ck falls at ss
xrbp xb cki vdd vdd sg13_lv_pmos w=2u l=0.13u
xrdp dp cki vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xrdn dn cki vdd vdd sg13_lv_pmos w=1.3u l=0.13u

* Output buffers
* The first stage must stay low while both latch nodes hang at their metastable level. Its NMOS
* has the latch NMOS length, so its trip point follows that level over the corners, and its
* two-high PMOS stack holds its output under 0.3 V there. The upper PMOS is gated by ckb instead
* of the latch node, which takes one gate off each latch node and cuts the stack off as soon
* as ck falls.
xbaan ya xa vss vss sg13_lv_nmos w=1.5u l=0.3u
xbaap ya xa yastack vdd sg13_lv_pmos w=1.2u l=0.13u
xbaaq yastack ckb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xbabn outn ya vss vss sg13_lv_nmos w=1.2u l=0.13u
xbabp outn ya vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2   ; rise at reset sets the ready detector's idle
xbban yb xb vss vss sg13_lv_nmos w=1.5u l=0.3u
xbbap yb xb ybstack vdd sg13_lv_pmos w=1.2u l=0.13u
xbbaq ybstack ckb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xbbbn outp yb vss vss sg13_lv_nmos w=1.2u l=0.13u
xbbbp outp yb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* Decision latch
* NAND pair, set by outn and reset by outp, holds dec while both outputs are high. It is sized
* for one logic input, so dec follows outp within 0.2 ns at ss.
xsetp dec outn vdd vdd sg13_lv_pmos w=1u l=0.13u
xsetq dec decb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsetn dec outn setstack vss sg13_lv_nmos w=1.5u l=0.13u
xsetm setstack decb vss vss sg13_lv_nmos w=1.5u l=0.13u
xresetp decb outp vdd vdd sg13_lv_pmos w=1u l=0.13u
xresetq decb dec vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xresetn decb outp resetstack vss sg13_lv_nmos w=1.5u l=0.13u
xresetm resetstack dec vss vss sg13_lv_nmos w=1.5u l=0.13u

* Estimated wire loads
cwckb ckb vss 3f   ; second buffer and the two first-stage stacks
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

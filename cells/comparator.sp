* StrongARM comparator

.subckt comparator vip vin ck outp outn dec vdd vss

* Clock buffer for the resets
* The shared ck sees the main tail and this first inverter, 6.8 um of gate in all. Against the
* 6 um that the clock generator was sized for, this slows the ck edges by under 10 ps at ss_hot.
xckan ckb ck vss vss sg13_lv_nmos w=2u l=0.13u   ; narrowest that the layout can halve
xckap ckb ck vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xckbn cki ckb vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2
xckbp cki ckb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2

* Tail
* The main tail is driven by ck itself, so the pair pulls on its drains while the buffer still
* holds the resets on. The pair then works into the reset devices as a resistive preamplifier,
* and the latch starts from a larger imbalance one buffer delay earlier. The small tail on cki
* keeps the current up through regeneration and turns off with the resets.
xtail tail ck vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xtailb tail cki vss vss sg13_lv_nmos w=2u l=0.2u   ; narrowest that the layout can halve

* Input pair
* 6 um^2 each holds the threshold part near 2.6 mV at the slice input. Four fingers with dp and
* dn on the inner diffusions halve the drain junctions.
xinp dp vip tail vss sg13_lv_nmos w=12u l=0.5u ng=4
xinn dn vin tail vss sg13_lv_nmos w=12u l=0.5u ng=4

* Latch
* xa sits over the vip device, so it falls when vip is above vin and drives outn. Near threshold
* at ss the latch time constant is set by its own capacitance, so wider devices do not help.
xlan xa xb dp vss sg13_lv_nmos w=3.2u l=0.3u ng=2   ; l = 0.3 um gives the most current per gate area near threshold at ss_cold
xlbn xb xa dn vss sg13_lv_nmos w=3.2u l=0.3u ng=2
xlap xa xb vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=2   ; metastable level near 0.49 V at ss, 0.56 V at tt
xlbp xb xa vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=2

* Reset
* The pair drains get their own precharge, because they carry the pair's channel charge back
* and no charge from the last decision may be left on them.
xrap xa cki vdd vdd sg13_lv_pmos w=2.2u l=0.13u
xrbp xb cki vdd vdd sg13_lv_pmos w=2.2u l=0.13u
xrdp dp cki vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xrdn dn cki vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* Output buffers
* The first stage must stay low while both latch nodes hang at their metastable level. Its NMOS
* has the latch NMOS length, so its trip point follows that level over the corners, and it holds
* the output under 0.25 V there. It is kept small because its gate and Miller capacitance load
* the latch nodes. At reset the pair drain below the same latch node pulls the output low, since
* it rises with that node and loads no latch node. That pull-down is off from the first tens of
* picoseconds of a decision, once the pair has drawn its drain down.
xbaan ya xa vss vss sg13_lv_nmos w=1u l=0.3u
xbaap ya xa vdd vdd sg13_lv_pmos w=1u l=0.13u
xbaar ya dp vss vss sg13_lv_nmos w=1.7u l=0.2u
xbban yb xb vss vss sg13_lv_nmos w=1u l=0.3u
xbbap yb xb vdd vdd sg13_lv_pmos w=1u l=0.13u
xbbar yb dn vss vss sg13_lv_nmos w=1.7u l=0.2u
xbabn outn ya vss vss sg13_lv_nmos w=2.4u l=0.2u ng=2   ; l = 0.2 um conducts early on a slow input at ss_cold
xbabp outn ya vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=2   ; rise at reset sets the ready detector's idle
xbbbn outp yb vss vss sg13_lv_nmos w=2.4u l=0.2u ng=2
xbbbp outp yb vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=2

* Decision latch
* A NAND pair, set by outn and reset by outp, holds dec while both outputs are high. Through
* the pair alone dec falls only after decb has risen, two stages after outp, and with the drawn
* wiring that was about 0.19 ns at tt, as late as done, which captures the coarse word. So each side also
* has a direct pull-down from the node ahead of the opposite output: yb rises as outp falls,
* and pulls dec down in one stage, before the ready detector raises done two stages after outp.
xsetp dec outn vdd vdd sg13_lv_pmos w=1u l=0.13u
xsetq dec decb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsetn dec outn setstack vss sg13_lv_nmos w=1.5u l=0.13u
xsetm setstack decb vss vss sg13_lv_nmos w=1.5u l=0.13u
xsetf dec yb vss vss sg13_lv_nmos w=1u l=0.13u   ; overpowers the 0.5 um keeper at once
xresetp decb outp vdd vdd sg13_lv_pmos w=1u l=0.13u
xresetq decb dec vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xresetn decb outp resetstack vss sg13_lv_nmos w=1.5u l=0.13u
xresetm resetstack dec vss vss sg13_lv_nmos w=1.5u l=0.13u
xresetf decb ya vss vss sg13_lv_nmos w=1u l=0.13u

* Estimated wire loads
cwck ck vss 1f   ; clock pin to the tail and the first inverter
cwckb ckb vss 2f
cwcki cki vss 6f   ; clock to the small tail and the four resets
cwtail tail vss 1f
cwdp dp vss 2f   ; pair drain, reset and the output pull-down
cwdn dn vss 2f
cwxa xa vss 3f   ; cross-coupling and first stage
cwxb xb vss 3f
cwya ya vss 1f
cwyb yb vss 1f
cwoutp outp vss 2f
cwoutn outn vss 2f
cwdec dec vss 1f
cwdecb decb vss 1f
.ends

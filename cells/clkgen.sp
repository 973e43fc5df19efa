* Comparator clock generator

.subckt clkgen held en1 done c2 idle ck vdd vss

* Cycle-1 done latch
* Set by done and cleared while held is low. ck1done = NOR(done, d1) is low from the first
* done to the next track, so ck cannot restart when the comparators reset before the logic
* has dropped en1. done itself stops ck at the driver, so this path is small.
xheldbp heldb held vdd vdd sg13_lv_pmos w=1u l=0.13u
xheldbn heldb held vss vss sg13_lv_nmos w=0.5u l=0.13u
xd1p1 d1x heldb vdd vdd sg13_lv_pmos w=1u l=0.13u
xd1p2 d1 ck1done d1x vdd sg13_lv_pmos w=1u l=0.13u
xd1n1 d1 heldb vss vss sg13_lv_nmos w=0.5u l=0.13u
xd1n2 d1 ck1done vss vss sg13_lv_nmos w=0.5u l=0.13u
xq1p1 q1x done vdd vdd sg13_lv_pmos w=2u l=0.13u
xq1p2 ck1done d1 q1x vdd sg13_lv_pmos w=2u l=0.13u
xq1n1 ck1done done vss vss sg13_lv_nmos w=3u l=0.13u
xq1n2 ck1done d1 vss vss sg13_lv_nmos w=1u l=0.13u

* Settling replica for cycle 2
* One eighth of a group driver, two devices in series as in the clocked inverter, into three
* units, so that its delay follows the drivers' corner. With the gates behind it, c2 to ck
* must cover the cycle-2 settling plus the bits' lag behind c2, up to tseq less 20 ps.
xrbp rbitb c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrbn rbitb c2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xrp1 rx rbitb vdd vdd sg13_lv_pmos w=1.25u l=0.13u
xrp2 rplate rbitb rx vdd sg13_lv_pmos w=1.25u l=0.13u
xrn1 ry rbitb vss vss sg13_lv_nmos w=0.75u l=0.13u
xrn2 rplate rbitb ry vss sg13_lv_nmos w=0.75u l=0.13u
xrcap rplate vss cap_cmim w=2.4u l=2.4u   ; 3 Cu
xrdp rdetb rplate vdd vdd sg13_lv_pmos w=1u l=0.13u
xrdn rdetb rplate vss vss sg13_lv_nmos w=0.5u l=0.13u
xrop c2late rdetb vdd vdd sg13_lv_pmos w=2u l=0.13u
xron c2late rdetb vss vss sg13_lv_nmos w=1u l=0.13u

* Cycle-2 start latch
* Set once the delayed c2 and idle are both high, cleared while c2 is low. It holds ck2 on
* after idle falls at the first decision.
xs2p1 start2b c2late vdd vdd sg13_lv_pmos w=1u l=0.13u
xs2p2 start2b idle vdd vdd sg13_lv_pmos w=1u l=0.13u
xs2n1 start2b c2late s2x vss sg13_lv_nmos w=4u l=0.13u
xs2n2 s2x idle vss vss sg13_lv_nmos w=4u l=0.13u
xgo2p1 go2 start2b vdd vdd sg13_lv_pmos w=8u l=0.13u
xgo2p2 go2 go2b vdd vdd sg13_lv_pmos w=2u l=0.13u
xgo2n1 go2 start2b go2x vss sg13_lv_nmos w=1u l=0.13u
xgo2n2 go2x go2b vss vss sg13_lv_nmos w=1u l=0.13u
xgo2bp1 go2b c2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xgo2bp2 go2b go2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xgo2bn1 go2b c2 go2y vss sg13_lv_nmos w=1u l=0.13u
xgo2bn2 go2y go2 vss vss sg13_lv_nmos w=1u l=0.13u

* Cycle-2 done latch
* ck2done = NOR(done AND go2, d2) falls at done of cycle 2 and stays low until c2 falls,
* so ck cannot restart when the comparators reset before the logic has dropped c2.
xc2bp c2b c2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xc2bn c2b c2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd2p1 d2x c2b vdd vdd sg13_lv_pmos w=1u l=0.13u
xd2p2 d2 ck2done d2x vdd sg13_lv_pmos w=1u l=0.13u
xd2n1 d2 c2b vss vss sg13_lv_nmos w=0.5u l=0.13u
xd2n2 d2 ck2done vss vss sg13_lv_nmos w=0.5u l=0.13u
xq2p1 q2x d2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xq2p2 ck2done done q2x vdd sg13_lv_pmos w=2u l=0.13u
xq2p3 ck2done go2 q2x vdd sg13_lv_pmos w=2u l=0.13u
xq2n1 ck2done done q2y vss sg13_lv_nmos w=5u l=0.13u
xq2n2 q2y go2 vss vss sg13_lv_nmos w=5u l=0.13u
xq2n3 ck2done d2 vss vss sg13_lv_nmos w=1u l=0.13u

* Cycle enables
* run1b = NOT(held AND en1 AND ck1done) and run2b = NOT(c2 AND ck2done AND (go2 OR (c2late AND
* idle))) are low while their cycle may run. held and c2 are inputs themselves, so ck drops at
* once when held falls in track or when c2 falls after a timeout. c2late and idle reach run2b
* directly, so the latch go2 only holds cycle 2 on after idle falls and adds no delay to its
* start.
xr1n1 run1b held r1a vss sg13_lv_nmos w=12u l=0.13u
xr1n2 r1a en1 r1b vss sg13_lv_nmos w=12u l=0.13u
xr1n3 r1b ck1done vss vss sg13_lv_nmos w=12u l=0.13u
xr1p1 run1b held vdd vdd sg13_lv_pmos w=3u l=0.13u
xr1p2 run1b en1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xr1p3 run1b ck1done vdd vdd sg13_lv_pmos w=3u l=0.13u
xr2n1 run2b c2 r2a vss sg13_lv_nmos w=14u l=0.13u
xr2n2 r2a ck2done r2b vss sg13_lv_nmos w=14u l=0.13u
xr2n3 r2b go2 vss vss sg13_lv_nmos w=10u l=0.13u
xr2n4 r2b c2late r2c vss sg13_lv_nmos w=14u l=0.13u
xr2n5 r2c idle vss vss sg13_lv_nmos w=14u l=0.13u
xr2p1 run2b c2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xr2p2 run2b ck2done vdd vdd sg13_lv_pmos w=3u l=0.13u
xr2p3 r2d go2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xr2p4 run2b c2late r2d vdd sg13_lv_pmos w=3u l=0.13u
xr2p5 run2b idle r2d vdd sg13_lv_pmos w=3u l=0.13u

* Clock driver
* ck = NOT(done OR (run1b AND run2b)) drives the seven comparator clock buffers and the trunk,
* about 0.12 pF. done reaches the driver directly, so the comparators reset one stage after done.
xckn1 ck done vss vss sg13_lv_nmos w=12u l=0.13u
xckn2 ck run1b ckm vss sg13_lv_nmos w=12u l=0.13u
xckn3 ckm run2b vss vss sg13_lv_nmos w=12u l=0.13u
xckp1 ckx run1b vdd vdd sg13_lv_pmos w=30u l=0.13u
xckp2 ckx run2b vdd vdd sg13_lv_pmos w=30u l=0.13u
xckp3 ck done ckx vdd sg13_lv_pmos w=36u l=0.13u

* Estimated wire loads
cwck ck vss 40f   ; trunk to seven slices
.ends

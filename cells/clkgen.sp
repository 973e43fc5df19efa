* Comparator clock generator

.subckt clkgen held en1 done c2 idle ck vdd vss

* Input inverters
xheldbp heldb held vdd vdd sg13_lv_pmos w=1u l=0.13u
xheldbn heldb held vss vss sg13_lv_nmos w=0.5u l=0.13u
xen1bp en1b en1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xen1bn en1b en1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc2bp c2b c2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xc2bn c2b c2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* Cycle-1 done latch
* ck1done = NOR(done, d1, en1b) falls at done, or when en1 falls after a timeout, and d1 holds
* it low until held falls in track, so ck cannot restart when the comparators reset before the
* logic has dropped en1. done reaches the clock only through this gate, which keeps the load
* on the ready detector's done small.
xd1p1 d1x heldb vdd vdd sg13_lv_pmos w=1u l=0.13u
xd1p2 d1 ck1done d1x vdd sg13_lv_pmos w=1u l=0.13u
xd1n1 d1 heldb vss vss sg13_lv_nmos w=0.5u l=0.13u
xd1n2 d1 ck1done vss vss sg13_lv_nmos w=0.5u l=0.13u
xq1p1 q1x en1b vdd vdd sg13_lv_pmos w=2u l=0.13u
xq1p2 q1y d1 q1x vdd sg13_lv_pmos w=2u l=0.13u
xq1p3 ck1done done q1y vdd sg13_lv_pmos w=2u l=0.13u
xq1n1 ck1done done vss vss sg13_lv_nmos w=6u l=0.13u   ; sets the falling edge of ck at done
xq1n2 ck1done d1 vss vss sg13_lv_nmos w=1u l=0.13u
xq1n3 ck1done en1b vss vss sg13_lv_nmos w=2u l=0.13u

* Cycle-2 done latch
* ck2done = NOR(done AND go2, d2) falls at done of cycle 2 and stays low until c2 falls, so ck
* cannot restart when the comparators reset before the logic has dropped c2.
xd2p1 d2x c2b vdd vdd sg13_lv_pmos w=1u l=0.13u
xd2p2 d2 ck2done d2x vdd sg13_lv_pmos w=1u l=0.13u
xd2n1 d2 c2b vss vss sg13_lv_nmos w=0.5u l=0.13u
xd2n2 d2 ck2done vss vss sg13_lv_nmos w=0.5u l=0.13u
xq2p1 q2x d2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xq2p2 ck2done done q2x vdd sg13_lv_pmos w=1u l=0.13u
xq2p3 ck2done go2 q2x vdd sg13_lv_pmos w=1u l=0.13u
xq2n1 ck2done done q2y vss sg13_lv_nmos w=5u l=0.13u
xq2n2 q2y go2 vss vss sg13_lv_nmos w=5u l=0.13u
xq2n3 ck2done d2 vss vss sg13_lv_nmos w=1u l=0.13u

* Settling replica for cycle 2
* c2 to ck must cover the cycle-2 settling of the bits plus their lag behind c2, up to tseq
* less 20 ps. The lag follows the gates' corner and the settling far less, so the delay is
* split between gates and an rppd into cap_cmim, which moves about half as much.
xrbp rbitb c2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xrbn rbitb c2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xrdp rbit rbitb vdd vdd sg13_lv_pmos w=2u l=0.13u
xrdn rbit rbitb vss vss sg13_lv_nmos w=1u l=0.13u
xrres rbit rplate vss rppd w=0.5u l=23u
xrcap rplate vss cap_cmim w=3.6u l=3.6u   ; 19 fF
xrreset rplate c2b vss vss sg13_lv_nmos w=1u l=0.13u   ; empties the plate at once when c2 falls
xrdetp rdetb rplate vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrdetn rdetb rplate vss vss sg13_lv_nmos w=3u l=0.13u   ; trips low on the ramp, where it is still steep

* Replica output
xrop c2late rdetb vdd vdd sg13_lv_pmos w=12u l=0.13u   ; drives the top of the cycle-2 stack
xron c2late rdetb vss vss sg13_lv_nmos w=3u l=0.13u

* Cycle-2 start latch
* Set once the delayed c2 and idle are both high and done of cycle 1 has fallen, cleared
* while c2 is low. It holds cycle 2 on after idle falls at the first decision. A done still
* high from cycle 1 would otherwise set ck2done at once and stop cycle 2 before it began.
xdonebp doneb done vdd vdd sg13_lv_pmos w=1u l=0.13u
xdonebn doneb done vss vss sg13_lv_nmos w=0.5u l=0.13u
xs2p1 start2b c2late vdd vdd sg13_lv_pmos w=1u l=0.13u
xs2p2 start2b idle vdd vdd sg13_lv_pmos w=1u l=0.13u
xs2p3 start2b doneb vdd vdd sg13_lv_pmos w=1u l=0.13u
xs2n1 start2b c2late s2x vss sg13_lv_nmos w=1.5u l=0.13u
xs2n2 s2x idle s2y vss sg13_lv_nmos w=1.5u l=0.13u
xs2n3 s2y doneb vss vss sg13_lv_nmos w=1.5u l=0.13u
xgo2p1 go2 start2b vdd vdd sg13_lv_pmos w=2u l=0.13u
xgo2p2 go2 go2b vdd vdd sg13_lv_pmos w=1u l=0.13u
xgo2n1 go2 start2b go2x vss sg13_lv_nmos w=1u l=0.13u
xgo2n2 go2x go2b vss vss sg13_lv_nmos w=1u l=0.13u
xgo2bp1 go2b c2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xgo2bp2 go2b go2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xgo2bn1 go2b c2 go2y vss sg13_lv_nmos w=1u l=0.13u
xgo2bn2 go2y go2 vss vss sg13_lv_nmos w=1u l=0.13u

* Cycle enables
* run1b = NAND(held, ck1done) and run2b = NOT(c2 AND ck2done AND (go2 OR (c2late AND idle)))
* are low while their cycle may run. The event that starts a cycle sits at the top of its
* stack, and c2late and idle reach run2b directly, so the latch go2 adds no delay to the
* start. c2 has its own pull-up, so ck falls two stages after c2 when a timeout ends cycle 2.
xr1p1 run1b held vdd vdd sg13_lv_pmos w=1u l=0.13u
xr1p2 run1b ck1done vdd vdd sg13_lv_pmos w=12u l=0.13u   ; sets the falling edge of ck at done
xr1n1 run1b held r1a vss sg13_lv_nmos w=14u l=0.13u
xr1n2 r1a ck1done vss vss sg13_lv_nmos w=14u l=0.13u
xr2p1 run2b ck2done vdd vdd sg13_lv_pmos w=12u l=0.13u
xr2p2 run2b c2 vdd vdd sg13_lv_pmos w=16u l=0.13u
xr2p3 r2g go2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xr2p4 run2b c2late r2g vdd sg13_lv_pmos w=1u l=0.13u
xr2p5 run2b idle r2g vdd sg13_lv_pmos w=1u l=0.13u
xr2n1 run2b c2late r2a vss sg13_lv_nmos w=24u l=0.13u
xr2n2 r2a idle r2b vss sg13_lv_nmos w=12u l=0.13u   ; narrower, so idle stays a light load for the ready detector
xr2n3 run2b go2 r2b vss sg13_lv_nmos w=3u l=0.13u
xr2n4 r2b ck2done r2c vss sg13_lv_nmos w=24u l=0.13u
xr2n5 r2c c2 vss vss sg13_lv_nmos w=24u l=0.13u

* Clock driver
* ck = NAND(run1b, run2b) drives the seven comparator clock buffers and the trunk. A larger
* driver only loads run1b and run2b and slows the rising edge.
xckp1 ck run1b vdd vdd sg13_lv_pmos w=16u l=0.13u
xckp2 ck run2b vdd vdd sg13_lv_pmos w=16u l=0.13u
xckn1 ck run1b ckm vss sg13_lv_nmos w=8u l=0.13u
xckn2 ckm run2b vss vss sg13_lv_nmos w=8u l=0.13u
xckn3 ck run2b ckn vss sg13_lv_nmos w=8u l=0.13u
xckn4 ckn run1b vss vss sg13_lv_nmos w=8u l=0.13u

* Estimated wire loads
cwck ck vss 40f   ; trunk to seven slices
.ends

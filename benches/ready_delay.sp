* Ready detector and clock generator delays

* Supplies
* The ready detector and the clock generator have their own supply branches, so that their
* energy per conversion can be read.
vdd vdd 0 {vdd}
viready vdd vddready 0
viclkgen vdd vddclkgen 0

* Comparator outputs
* Each output comes from a stand-in of the comparator output inverter. In the first conversion
* comparator 1 decides and resets 0.5 ns after the others (outn falls), in the second comparator 7
* is last (outp falls), so both sides of both trees are timed. Two more conversions, after the
* clock generator's timeouts, make comparator 4 and then comparator 5 the last, which sit in the
* middle of the NAND and NOR stacks.
vsn1 sn1 0 pwl(0 0 1.5n 0 1.6n {vdd} 3.5n {vdd} 3.6n 0 17.0n 0 17.1n {vdd} 19.0n {vdd} 19.1n 0)
vsp1 sp1 0 pwl(0 0 5.0n 0 5.1n {vdd} 7.0n {vdd} 7.1n 0 21.0n 0 21.1n {vdd} 23.0n {vdd} 23.1n 0)
rsn1 sn1 gn1 100
xon1n outn1 gn1 0 0 sg13_lv_nmos w=1.2u l=0.13u
xon1p outn1 gn1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
rsp1 sp1 gp1 100
xop1n outp1 gp1 0 0 sg13_lv_nmos w=1.2u l=0.13u
xop1p outp1 gp1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
vsn2 sn2 0 pwl(0 0 1.0n 0 1.1n {vdd} 3.0n {vdd} 3.1n 0 17.0n 0 17.1n {vdd} 19.0n {vdd} 19.1n 0)
vsp2 sp2 0 pwl(0 0 5.0n 0 5.1n {vdd} 7.0n {vdd} 7.1n 0 21.0n 0 21.1n {vdd} 23.0n {vdd} 23.1n 0)
rsn2 sn2 gn2 100
xon2n outn2 gn2 0 0 sg13_lv_nmos w=1.2u l=0.13u
xon2p outn2 gn2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
rsp2 sp2 gp2 100
xop2n outp2 gp2 0 0 sg13_lv_nmos w=1.2u l=0.13u
xop2p outp2 gp2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
vsn3 sn3 0 pwl(0 0 1.0n 0 1.1n {vdd} 3.0n {vdd} 3.1n 0 17.0n 0 17.1n {vdd} 19.0n {vdd} 19.1n 0)
vsp3 sp3 0 pwl(0 0 5.0n 0 5.1n {vdd} 7.0n {vdd} 7.1n 0 21.0n 0 21.1n {vdd} 23.0n {vdd} 23.1n 0)
rsn3 sn3 gn3 100
xon3n outn3 gn3 0 0 sg13_lv_nmos w=1.2u l=0.13u
xon3p outn3 gn3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
rsp3 sp3 gp3 100
xop3n outp3 gp3 0 0 sg13_lv_nmos w=1.2u l=0.13u
xop3p outp3 gp3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
vsn4 sn4 0 pwl(0 0 1.0n 0 1.1n {vdd} 3.0n {vdd} 3.1n 0 17.5n 0 17.6n {vdd} 19.5n {vdd} 19.6n 0)
vsp4 sp4 0 pwl(0 0 5.0n 0 5.1n {vdd} 7.0n {vdd} 7.1n 0 21.0n 0 21.1n {vdd} 23.0n {vdd} 23.1n 0)
rsn4 sn4 gn4 100
xon4n outn4 gn4 0 0 sg13_lv_nmos w=1.2u l=0.13u
xon4p outn4 gn4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
rsp4 sp4 gp4 100
xop4n outp4 gp4 0 0 sg13_lv_nmos w=1.2u l=0.13u
xop4p outp4 gp4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
vsn5 sn5 0 pwl(0 0 1.0n 0 1.1n {vdd} 3.0n {vdd} 3.1n 0 17.0n 0 17.1n {vdd} 19.0n {vdd} 19.1n 0)
vsp5 sp5 0 pwl(0 0 5.0n 0 5.1n {vdd} 7.0n {vdd} 7.1n 0 21.5n 0 21.6n {vdd} 23.5n {vdd} 23.6n 0)
rsn5 sn5 gn5 100
xon5n outn5 gn5 0 0 sg13_lv_nmos w=1.2u l=0.13u
xon5p outn5 gn5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
rsp5 sp5 gp5 100
xop5n outp5 gp5 0 0 sg13_lv_nmos w=1.2u l=0.13u
xop5p outp5 gp5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
vsn6 sn6 0 pwl(0 0 1.0n 0 1.1n {vdd} 3.0n {vdd} 3.1n 0 17.0n 0 17.1n {vdd} 19.0n {vdd} 19.1n 0)
vsp6 sp6 0 pwl(0 0 5.0n 0 5.1n {vdd} 7.0n {vdd} 7.1n 0 21.0n 0 21.1n {vdd} 23.0n {vdd} 23.1n 0)
rsn6 sn6 gn6 100
xon6n outn6 gn6 0 0 sg13_lv_nmos w=1.2u l=0.13u
xon6p outn6 gn6 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
rsp6 sp6 gp6 100
xop6n outp6 gp6 0 0 sg13_lv_nmos w=1.2u l=0.13u
xop6p outp6 gp6 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
vsn7 sn7 0 pwl(0 0 1.0n 0 1.1n {vdd} 3.0n {vdd} 3.1n 0 17.0n 0 17.1n {vdd} 19.0n {vdd} 19.1n 0)
vsp7 sp7 0 pwl(0 0 5.5n 0 5.6n {vdd} 7.5n {vdd} 7.6n 0 21.0n 0 21.1n {vdd} 23.0n {vdd} 23.1n 0)
rsn7 sn7 gn7 100
xon7n outn7 gn7 0 0 sg13_lv_nmos w=1.2u l=0.13u
xon7p outn7 gn7 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
rsp7 sp7 gp7 100
xop7n outp7 gp7 0 0 sg13_lv_nmos w=1.2u l=0.13u
xop7p outp7 gp7 vdd vdd sg13_lv_pmos w=2.4u l=0.13u

* Ready detector
xready outp1 outp2 outp3 outp4 outp5 outp6 outp7 outn1 outn2 outn3 outn4 outn5 outn6 outn7 rdy1 rdy2 rdy3 rdy4 rdy5 rdy6 rdy7 done idle vddready 0 ready

* Logic inputs
* Each output that leaves for the logic sees a small inverter and 5 fF of wire.
xldonen ldone done 0 0 sg13_lv_nmos w=0.5u l=0.13u
xldonep ldone done vdd vdd sg13_lv_pmos w=1u l=0.13u
xlidlen lidle idle 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlidlep lidle idle vdd vdd sg13_lv_pmos w=1u l=0.13u
xlrdy1n lrdy1 rdy1 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlrdy1p lrdy1 rdy1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlrdy2n lrdy2 rdy2 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlrdy2p lrdy2 rdy2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlrdy3n lrdy3 rdy3 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlrdy3p lrdy3 rdy3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlrdy4n lrdy4 rdy4 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlrdy4p lrdy4 rdy4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlrdy5n lrdy5 rdy5 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlrdy5p lrdy5 rdy5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlrdy6n lrdy6 rdy6 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlrdy6p lrdy6 rdy6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlrdy7n lrdy7 rdy7 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlrdy7p lrdy7 rdy7 vdd vdd sg13_lv_pmos w=1u l=0.13u
xloutn1n loutn1 outn1 0 0 sg13_lv_nmos w=0.5u l=0.13u
xloutn1p loutn1 outn1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xloutn2n loutn2 outn2 0 0 sg13_lv_nmos w=0.5u l=0.13u
xloutn2p loutn2 outn2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xloutn3n loutn3 outn3 0 0 sg13_lv_nmos w=0.5u l=0.13u
xloutn3p loutn3 outn3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xloutn4n loutn4 outn4 0 0 sg13_lv_nmos w=0.5u l=0.13u
xloutn4p loutn4 outn4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xloutn5n loutn5 outn5 0 0 sg13_lv_nmos w=0.5u l=0.13u
xloutn5p loutn5 outn5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xloutn6n loutn6 outn6 0 0 sg13_lv_nmos w=0.5u l=0.13u
xloutn6p loutn6 outn6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xloutn7n loutn7 outn7 0 0 sg13_lv_nmos w=0.5u l=0.13u
xloutn7p loutn7 outn7 vdd vdd sg13_lv_pmos w=1u l=0.13u
cwdone done 0 5f   ; wire to the logic
cwidle idle 0 5f   ; wire to the logic
cwrdy1 rdy1 0 5f   ; wire to the logic
cwrdy2 rdy2 0 5f   ; wire to the logic
cwrdy3 rdy3 0 5f   ; wire to the logic
cwrdy4 rdy4 0 5f   ; wire to the logic
cwrdy5 rdy5 0 5f   ; wire to the logic
cwrdy6 rdy6 0 5f   ; wire to the logic
cwrdy7 rdy7 0 5f   ; wire to the logic

* Clock generator inputs
* The first conversion runs on the ready detector's own done and idle: held rises with en1
* high, done stops cycle 1, en1 falls and c2 rises as from the logic, cycle 2 starts from the
* settling replica and idle, which comes last here, and done stops it. Then, with the ready
* detector quiet, held rises again, en1 falls after a timeout, c2 rises with idle already high
* and falls after a timeout. held comes from a stand-in of the sampling clock's output inverter.
vheld sheld 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 8n 0 8.1n {vdd} 10.5n {vdd} 10.6n 0 15n 0 15.1n {vdd})
ven1 sen1 0 pwl(0 {vdd} 2.1n {vdd} 2.2n 0 8.5n 0 8.6n {vdd} 12n {vdd} 12.1n 0 15.5n 0 15.6n {vdd})
vc2 sc2 0 pwl(0 0 2.1n 0 2.2n {vdd} 6.2n {vdd} 6.3n 0 13n 0 13.1n {vdd} 14.6n {vdd} 14.7n 0)
rheld sheld heldb 100
xheldn held heldb 0 0 sg13_lv_nmos w=2u l=0.13u
xheldp held heldb vdd vdd sg13_lv_pmos w=4u l=0.13u
ren1 sen1 en1 500
rc2 sc2 c2 500
cwheld held 0 5f   ; timeout ramp of the sampling clock
xclkgen held en1 done c2 idle ck vddclkgen 0 clkgen

* Comparator clock load
* Seven stand-ins of the comparator clock buffer and the trunk to the slices.
xck1n ckb1 ck 0 0 sg13_lv_nmos w=2u l=0.13u
xck1p ckb1 ck vdd vdd sg13_lv_pmos w=4u l=0.13u
xckl1n ckc1 ckb1 0 0 sg13_lv_nmos w=6u l=0.13u
xckl1p ckc1 ckb1 vdd vdd sg13_lv_pmos w=12u l=0.13u
xck2n ckb2 ck 0 0 sg13_lv_nmos w=2u l=0.13u
xck2p ckb2 ck vdd vdd sg13_lv_pmos w=4u l=0.13u
xckl2n ckc2 ckb2 0 0 sg13_lv_nmos w=6u l=0.13u
xckl2p ckc2 ckb2 vdd vdd sg13_lv_pmos w=12u l=0.13u
xck3n ckb3 ck 0 0 sg13_lv_nmos w=2u l=0.13u
xck3p ckb3 ck vdd vdd sg13_lv_pmos w=4u l=0.13u
xckl3n ckc3 ckb3 0 0 sg13_lv_nmos w=6u l=0.13u
xckl3p ckc3 ckb3 vdd vdd sg13_lv_pmos w=12u l=0.13u
xck4n ckb4 ck 0 0 sg13_lv_nmos w=2u l=0.13u
xck4p ckb4 ck vdd vdd sg13_lv_pmos w=4u l=0.13u
xckl4n ckc4 ckb4 0 0 sg13_lv_nmos w=6u l=0.13u
xckl4p ckc4 ckb4 vdd vdd sg13_lv_pmos w=12u l=0.13u
xck5n ckb5 ck 0 0 sg13_lv_nmos w=2u l=0.13u
xck5p ckb5 ck vdd vdd sg13_lv_pmos w=4u l=0.13u
xckl5n ckc5 ckb5 0 0 sg13_lv_nmos w=6u l=0.13u
xckl5p ckc5 ckb5 vdd vdd sg13_lv_pmos w=12u l=0.13u
xck6n ckb6 ck 0 0 sg13_lv_nmos w=2u l=0.13u
xck6p ckb6 ck vdd vdd sg13_lv_pmos w=4u l=0.13u
xckl6n ckc6 ckb6 0 0 sg13_lv_nmos w=6u l=0.13u
xckl6p ckc6 ckb6 vdd vdd sg13_lv_pmos w=12u l=0.13u
xck7n ckb7 ck 0 0 sg13_lv_nmos w=2u l=0.13u
xck7p ckb7 ck vdd vdd sg13_lv_pmos w=4u l=0.13u
xckl7n ckc7 ckb7 0 0 sg13_lv_nmos w=6u l=0.13u
xckl7p ckc7 ckb7 vdd vdd sg13_lv_pmos w=12u l=0.13u
cwck ck 0 50f   ; clock trunk along seven slices

.tran 2p 24.2n

* Supply, half supply and logic lag for the measures
.csparam vhalf={vdd/2}
.csparam vsupply={vdd}
.csparam lag={tseq}

.control
set num_threads=1
save done idle ck held en1 c2 outn1 outn2 outn4 outp5 outp7 xclkgen.c2late viready#branch viclkgen#branch
echo "running ready and clock generator bench"
run

* Ready detector
meas tran tdone1 trig v(outn1) val=$&vhalf fall=1 targ v(done) val=$&vhalf rise=1
meas tran tdone2 trig v(outp7) val=$&vhalf fall=1 targ v(done) val=$&vhalf rise=2
meas tran tidle1 trig v(outn1) val=$&vhalf rise=1 targ v(idle) val=$&vhalf rise=1
meas tran tidle2 trig v(outp7) val=$&vhalf rise=1 targ v(idle) val=$&vhalf rise=2
meas tran tdonefall1 trig v(outn2) val=$&vhalf rise=1 targ v(done) val=$&vhalf fall=1
meas tran tidlefall1 trig v(outn2) val=$&vhalf fall=1 targ v(idle) val=$&vhalf fall=1
meas tran tdone3 trig v(outn4) val=$&vhalf fall=2 targ v(done) val=$&vhalf rise=3
meas tran tdone4 trig v(outp5) val=$&vhalf fall=2 targ v(done) val=$&vhalf rise=4
meas tran tidle3 trig v(outn4) val=$&vhalf rise=2 targ v(idle) val=$&vhalf rise=3
meas tran tidle4 trig v(outp5) val=$&vhalf rise=2 targ v(idle) val=$&vhalf rise=4

* Clock generator in a conversion
meas tran theld1 trig v(held) val=$&vhalf rise=1 targ v(ck) val=$&vhalf rise=1
meas tran tdoneck1 trig v(done) val=$&vhalf rise=1 targ v(ck) val=$&vhalf fall=1
meas tran tidleck trig v(idle) val=$&vhalf rise=1 targ v(ck) val=$&vhalf rise=2
meas tran tdoneck2 trig v(done) val=$&vhalf rise=2 targ v(ck) val=$&vhalf fall=2

* Clock generator after timeouts
meas tran theld trig v(held) val=$&vhalf rise=2 targ v(ck) val=$&vhalf rise=3
meas tran ten1 trig v(en1) val=$&vhalf fall=2 targ v(ck) val=$&vhalf fall=3
meas tran tc2 trig v(xclkgen.c2late) val=$&vhalf rise=2 targ v(ck) val=$&vhalf rise=4
meas tran treplica trig v(c2) val=$&vhalf rise=2 targ v(xclkgen.c2late) val=$&vhalf rise=2
meas tran tc2start trig v(c2) val=$&vhalf rise=2 targ v(ck) val=$&vhalf rise=4
meas tran tc2fall trig v(c2) val=$&vhalf fall=2 targ v(ck) val=$&vhalf fall=4

* Energy of one conversion, from the first held edge to en1 back high
meas tran qready integ viready#branch from=0.4n to=9n
meas tran qclkgen integ viclkgen#branch from=0.4n to=9n

* Report the later of the two conversions
let done_ps = 1e12*tdone1
if tdone2 > tdone1
  let done_ps = 1e12*tdone2
end
let idle_ps = 1e12*tidle1
if tidle2 > tidle1
  let idle_ps = 1e12*tidle2
end
let done_fall_ps = 1e12*tdonefall1
let idle_fall_ps = 1e12*tidlefall1
let held_to_ck_ps = 1e12*theld
if theld1 > theld
  let held_to_ck_ps = 1e12*theld1
end
let en1_to_ck_ps = 1e12*ten1
let c2_to_ck_ps = 1e12*tc2
if tc2fall > tc2
  let c2_to_ck_ps = 1e12*tc2fall
end
let c2_replica_ps = 1e12*treplica
echo "done_ps = $&done_ps"
echo "idle_ps = $&idle_ps"
echo "done_fall_ps = $&done_fall_ps"
echo "idle_fall_ps = $&idle_fall_ps"
echo "held_to_ck_ps = $&held_to_ck_ps"
echo "en1_to_ck_ps = $&en1_to_ck_ps"
echo "c2_to_ck_ps = $&c2_to_ck_ps"
echo "c2_replica_ps = $&c2_replica_ps"

* Report the stack orders that the judged conversions leave out
let done_middle_ps = 1e12*tdone3
if tdone4 > tdone3
  let done_middle_ps = 1e12*tdone4
end
let idle_middle_ps = 1e12*tidle3
if tidle4 > tidle3
  let idle_middle_ps = 1e12*tidle4
end
echo "done_middle_ps = $&done_middle_ps"
echo "idle_middle_ps = $&idle_middle_ps"

* Report the clock edges of a whole conversion
* c2_settle_ps is what c2 to ck leaves the cycle-2 bits to settle in when they lag c2 by tseq
* less 20 ps, the largest output skew the logic may have.
let done_to_ck_fall_ps = 1e12*tdoneck1
if tdoneck2 > tdoneck1
  let done_to_ck_fall_ps = 1e12*tdoneck2
end
let idle_to_ck_ps = 1e12*tidleck
let c2_start_ps = 1e12*tc2start
let c2_settle_ps = 1e12*(tc2start - lag + 20e-12)
echo "done_to_ck_fall_ps = $&done_to_ck_fall_ps"
echo "idle_to_ck_ps = $&idle_to_ck_ps"
echo "c2_start_ps = $&c2_start_ps"
echo "c2_settle_ps = $&c2_settle_ps"

* Report the energy of one conversion
let ready_pj = qready*vsupply*1e12
let clkgen_pj = qclkgen*vsupply*1e12
echo "ready_pj = $&ready_pj"
echo "clkgen_pj = $&clkgen_pj"
.endc
.end

* Comparator decision and reset time on the DAC top plates

* Supplies and references
* The comparator has its own supply branch, so its energy per decision can be read.
vdd vdd 0 {vdd}
vicmp vdd vddcmp 0
vcm vcmsrc 0 0.775
rvcm vcmsrc vcm 50

* Top-plate switch gate, boosted in track
.param vboost={0.8 + 0.85*vdd}
vphi phisrc 0 pwl(0 {vboost} 1n {vboost} 1.1n 0 4n 0 4.1n {vboost} 5n {vboost} 5.1n 0 8n 0 8.1n {vboost} 9n {vboost} 9.1n 0)
rphi phisrc phi_top 100

* Bottom plates
* Each side tracks the input, then every group goes to the same level (threshold zero), so the
* top plates step by alpha times the input. Cycles carry +1 mV, -1 mV and +800 mV.
vbp bpsrc 0 pwl(0 0.6005 1.2n 0.6005 1.3n 0.6 4n 0.6 4.1n 0.5995 5.2n 0.5995 5.3n 0.6 8n 0.6 8.1n 1.0 9.2n 1.0 9.3n 0.6)
vbn bnsrc 0 pwl(0 0.5995 1.2n 0.5995 1.3n 0.6 4n 0.6 4.1n 0.6005 5.2n 0.6005 5.3n 0.6 8n 0.6 8.1n 0.2 9.2n 0.2 9.3n 0.6)
rbp bpsrc bp 100
rbn bnsrc bn 100

* Comparator clock
vck cksrc 0 pulse(0 {vdd} 1.6n 100p 100p 1.4n 4n)
rck cksrc ck 100

* Slice
xdac topp topn bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bn bn bn bn bn bn bn bn bn bn bn bn bn bn bn phi_top vcm 0 dac_array
xcmp topn topp ck outp outn dec vddcmp 0 comparator

* Output loads
* Each output sees one input of the ready NAND and its wire, dec one logic input and its wire.
xrdyp1 rdy outp vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrdyp2 rdy outn vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrdyn1 rdy outp mid 0 sg13_lv_nmos w=4u l=0.13u
xrdyn2 mid outn 0 0 sg13_lv_nmos w=4u l=0.13u
crdy rdy 0 3f   ; wire to the ready tree
cwoutp outp 0 5f   ; wire to the ready detector
cwoutn outn 0 5f
xlogn decl dec 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlogp decl dec vdd vdd sg13_lv_pmos w=1u l=0.13u
cwdec dec 0 5f   ; wire to the logic

* Start with dec low, so the first decision must set it
.ic v(dec)=0 v(xcmp.decb)={vdd}

.tran 2p 12.5n

* Half supply and the precharged level for the measures
.csparam vhalf={vdd/2}
.csparam vprecharged={0.95*vdd}

.control
set num_threads=1
save ck outp outn topp topn dec vicmp#branch xcmp.xa xcmp.xb
echo "running comparator delay bench"
run

* Decision and reset
meas tran tdec_pos trig v(ck) val=$&vhalf rise=1 targ v(outn) val=$&vhalf fall=1
meas tran tdec_neg trig v(ck) val=$&vhalf rise=2 targ v(outp) val=$&vhalf fall=1
meas tran tdec_large trig v(ck) val=$&vhalf rise=3 targ v(outn) val=$&vhalf fall=2
meas tran treset_pos trig v(ck) val=$&vhalf fall=1 targ v(outn) val=$&vhalf rise=1
meas tran treset_neg trig v(ck) val=$&vhalf fall=2 targ v(outp) val=$&vhalf rise=1
meas tran loser_pos min v(outp) from=1.6n to=3n
meas tran loser_neg min v(outn) from=5.6n to=7n

* Latch regeneration and precharge
* The time constant comes from the split of the latch nodes growing from 20 to 200 mV in the
* 1 mV decision. The precharge ends when the node that fell is back within 5 % of vdd, which
* the outputs should not report much earlier.
let split = v(xcmp.xb) - v(xcmp.xa)
meas tran tsplit20 when split=0.02 rise=1
meas tran tsplit200 when split=0.2 rise=1
meas tran tprecharge trig v(ck) val=$&vhalf fall=1 targ v(xcmp.xa) val=$&vprecharged rise=1

* Held decision
* dec must follow each decision and keep it through the reset until the next one.
meas tran tset1 trig v(outn) val=$&vhalf fall=1 targ v(dec) val=$&vhalf rise=1
meas tran tclear trig v(outp) val=$&vhalf fall=1 targ v(dec) val=$&vhalf fall=1
meas tran tset2 trig v(outn) val=$&vhalf fall=2 targ v(dec) val=$&vhalf rise=2
meas tran hold1 min v(dec) from=3.15n to=5.65n
meas tran hold2 max v(dec) from=7.15n to=9.65n
meas tran hold3 min v(dec) from=11.15n to=12.5n
let errors = 0
if hold1 < $&vhalf
  let errors = errors + 1
end
if hold2 > $&vhalf
  let errors = errors + 1
end
if hold3 < $&vhalf
  let errors = errors + 1
end

* Energy from vdd
* One window holds the -1 mV decision and its reset, the other the 800 mV one.
meas tran charge_small integ i(vicmp) from=5.5n to=9.5n
meas tran charge_large integ i(vicmp) from=9.5n to=12.5n

* Gain of the DAC at the comparator gates
meas tran vtopn_large find v(topn) at=9.55n
meas tran vtopp_large find v(topp) at=9.55n

* Report
let decision_1mv_ps = tdec_pos*1e12
let decision_1mv_neg_ps = tdec_neg*1e12
let decision_800mv_ps = tdec_large*1e12
let reset_ps = max(treset_pos, treset_neg)*1e12
let dec_ps = max(max(tset1, tclear), tset2)*1e12
let energy_1mv_fj = 2*$&vhalf*charge_small*1e15
let energy_800mv_fj = 2*$&vhalf*charge_large*1e15
let alpha = (vtopn_large - vtopp_large)/0.8
echo "decision_1mv_ps = $&decision_1mv_ps"
echo "decision_1mv_neg_ps = $&decision_1mv_neg_ps"
echo "decision_800mv_ps = $&decision_800mv_ps"
echo "reset_ps = $&reset_ps"
echo "loser_min_v = $&loser_pos"
echo "loser_neg_min_v = $&loser_neg"
echo "dec_ps = $&dec_ps"
echo "dec_hold_errors = $&errors"
echo "energy_1mv_fj = $&energy_1mv_fj"
echo "energy_800mv_fj = $&energy_800mv_fj"
echo "alpha = $&alpha"
let latch_tau_ps = 1e12*(tsplit200 - tsplit20)/2.302585
let precharge_ps = 1e12*tprecharge
echo "latch_tau_ps = $&latch_tau_ps"
echo "precharge_ps = $&precharge_ps"
.endc
.end

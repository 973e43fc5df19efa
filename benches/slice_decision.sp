* Slice decision and reset time beyond its own trip point

* Supplies and references
vdd vdd 0 {vdd}
vcm vcmsrc 0 0.775
rvcm vcmsrc vcm 50

* Top-plate switch gate, boosted in track
.param vboost={0.8 + 0.85*vdd}
vphi phisrc 0 pwl(0 {vboost} 1n {vboost} 1.1n 0 4n 0 4.1n {vboost} 5n {vboost} 5.1n 0 8n 0 8.1n {vboost} 9n {vboost} 9.1n 0)
rphi phisrc phi_top 100

* Bottom plates
* Each side tracks the input, then every group goes to the same level (threshold zero), so the
* top plates step by alpha times the input. The input is the trip point vt plus 1 mV, minus 1 mV
* and plus 800 mV in the three cycles.
.param vt=0 vd1=0.001 vd2=-0.001 vd3=0.8
vbp bpsrc 0 pwl(0 {0.6 + (vt + vd1)/2} 1.2n {0.6 + (vt + vd1)/2} 1.3n 0.6 4n 0.6 4.1n {0.6 + (vt + vd2)/2} 5.2n {0.6 + (vt + vd2)/2} 5.3n 0.6 8n 0.6 8.1n {0.6 + vd3/2} 9.2n {0.6 + vd3/2} 9.3n 0.6)
vbn bnsrc 0 pwl(0 {0.6 - (vt + vd1)/2} 1.2n {0.6 - (vt + vd1)/2} 1.3n 0.6 4n 0.6 4.1n {0.6 - (vt + vd2)/2} 5.2n {0.6 - (vt + vd2)/2} 5.3n 0.6 8n 0.6 8.1n {0.6 - vd3/2} 9.2n {0.6 - vd3/2} 9.3n 0.6)
rbp bpsrc bp 100
rbn bnsrc bn 100

* Comparator clock from the clock generator's buffer
vck cksrc 0 pulse(0 {vdd} 1.6n 100p 100p 2.2n 4n)
rck cksrc ck 100

* Slice under test
xs bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bn bn bn bn bn bn bn bn bn bn bn bn bn bn bn phi_top vcm ck outp outn dec vdd 0 slice

* Output loads
* Each output sees one input of the ready NAND and one logic input, and dec one logic input.
xrdyp1 rdy outp vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrdyp2 rdy outn vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrdyn1 rdy outp mid 0 sg13_lv_nmos w=4u l=0.13u
xrdyn2 mid outn 0 0 sg13_lv_nmos w=4u l=0.13u
xlogpn decp outp 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlogpp decp outp vdd vdd sg13_lv_pmos w=1u l=0.13u
xlognn decn outn 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlognp decn outn vdd vdd sg13_lv_pmos w=1u l=0.13u
xlogdn decb dec 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlogdp decb dec vdd vdd sg13_lv_pmos w=1u l=0.13u
crdy rdy 0 3f   ; wire to the ready tree

* Half supply for the measures
.csparam vhalf={vdd/2}

.control
set num_threads=1
save ck outp outn dec

* Search the trip point on the first cycle
* The layout leaves a systematic offset, so the 1 mV steps are taken from the trip point, not from zero.
echo "searching the trip point"
set low = -0.02
set high = 0.02
let step = 0
while step < 11
  let middle = ($low + $high)/2
  set middlevalue = "$&middle"
  alterparam vt = $middlevalue
  alterparam vd1 = 0
  reset
  tran 5p 3.85n
  meas tran vp find v(outp) at=3.8n
  meas tran vn find v(outn) at=3.8n
  if vn < vp
    set high = $middlevalue
  else
    set low = $middlevalue
  end
  let step = step + 1
end
let trip = ($low + $high)/2
set tripvalue = "$&trip"

* Run the three cycles about the trip point
echo "running the decisions at the trip point $tripvalue V"
alterparam vt = $tripvalue
alterparam vd1 = 0.001
reset
tran 2p 12n

* Measure the decision, reset and held result
meas tran tdec_pos trig v(ck) val=$&vhalf rise=1 targ v(outn) val=$&vhalf fall=1
meas tran tdec_neg trig v(ck) val=$&vhalf rise=2 targ v(outp) val=$&vhalf fall=1
meas tran tdec_large trig v(ck) val=$&vhalf rise=3 targ v(outn) val=$&vhalf fall=2
meas tran treset trig v(ck) val=$&vhalf fall=1 targ v(outn) val=$&vhalf rise=1
meas tran dec_pos find v(dec) at=4.5n
meas tran dec_neg find v(dec) at=8.5n
let offset_mv = $tripvalue*1000
let decision_1mv_ps = max(tdec_pos, tdec_neg)*1e12
let decision_800mv_ps = tdec_large*1e12
let reset_ps = treset*1e12
let dec_held = (dec_pos gt vhalf) and (dec_neg lt vhalf)
echo "offset_mv = $&offset_mv"
echo "decision_1mv_ps = $&decision_1mv_ps"
echo "decision_800mv_ps = $&decision_800mv_ps"
echo "reset_ps = $&reset_ps"
echo "dec_held = $&dec_held"
.endc
.end

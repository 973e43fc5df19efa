* Comparator held metastable by a zero input

* Supplies and references
vdd vdd 0 {vdd}
vcm vcmsrc 0 0.775
rvcm vcmsrc vcm 50

* Top-plate switch gate, boosted in track
.param vboost={0.8 + 0.85*vdd}
vphi phisrc 0 pwl(0 {vboost} 1n {vboost} 1.1n 0)
rphi phisrc phi_top 100

* Bottom plates
* Both sides hang on one source through equal resistors and the devices carry no mismatch, so
* the two top plates stay exactly equal and the latch can only sit at its metastable level.
vb bsrc 0 pwl(0 0.65 1.2n 0.65 1.3n 0.6)
rbp bsrc bp 100
rbn bsrc bn 100

* Comparator clock, high for 2 ns
vck cksrc 0 pwl(0 0 1.6n 0 1.7n {vdd} 3.7n {vdd} 3.8n 0)
rck cksrc ck 100

* Slice
xdac topp topn bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bn bn bn bn bn bn bn bn bn bn bn bn bn bn bn phi_top vcm 0 dac_array
xcmp topn topp ck outp outn dec vdd 0 comparator

* Output loads
xrdyp1 rdy outp vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrdyp2 rdy outn vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrdyn1 rdy outp mid 0 sg13_lv_nmos w=4u l=0.13u
xrdyn2 mid outn 0 0 sg13_lv_nmos w=4u l=0.13u
crdy rdy 0 3f
cwoutp outp 0 5f
cwoutn outn 0 5f
xlogn decl dec 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlogp decl dec vdd vdd sg13_lv_pmos w=1u l=0.13u
cwdec dec 0 5f

.tran 2p 4.2n

.csparam vhalf={vdd/2}
.csparam vquarter={vdd/4}

.control
set num_threads=1
save ck rdy outp outn xcmp.xa xcmp.xb xcmp.ya xcmp.yb
echo "running metastable comparator bench"
run

* Window while the latch sits at its metastable level
* The simulator resolves the latch from its own rounding after some hundred picoseconds, so the
* window ends where the latch nodes split by 20 mV or where ck falls.
meas tran tckrise when v(ck)=$&vhalf rise=1
meas tran tckfall when v(ck)=$&vhalf fall=1
let split = abs(v(xcmp.xa) - v(xcmp.xb))
let tsplit = 1
meas tran tsplit when split=0.02 rise=1
let from = tckrise + 50p
let to = tckfall
if tsplit < to
  let to = tsplit
end
meas tran rdymax max v(rdy) from=$&from to=$&to
meas tran outpmin min v(outp) from=$&from to=$&to
meas tran outnmin min v(outn) from=$&from to=$&to
meas tran yamax max v(xcmp.ya) from=$&from to=$&to
meas tran ybmax max v(xcmp.yb) from=$&from to=$&to
let middle = (from + to)/2
meas tran level find v(xcmp.xa) at=$&middle

* Report
let rdy_max_v = rdymax
let rdy_held_low = 0
if rdymax < $&vquarter
  let rdy_held_low = 1
end
let out_min_v = min(outpmin, outnmin)
let first_stage_max_v = max(yamax, ybmax)
let metastable_ns = 1e9*(to - tckrise)
let metastable_v = level
echo "rdy_max_v = $&rdy_max_v"
echo "rdy_held_low = $&rdy_held_low"
echo "out_min_v = $&out_min_v"
echo "first_stage_max_v = $&first_stage_max_v"
echo "metastable_ns = $&metastable_ns"
echo "metastable_v = $&metastable_v"
.endc
.end

* Drawn slice offset referred to the bottom plates

.include $ROOT/cells/slice.sp

* Supplies and references
vdd vdd 0 {vdd}
vcm vcmsrc 0 0.775
rvcm vcmsrc vcm 50

* Top-plate switch gate, boosted in track
.param vboost={0.8 + 0.85*vdd}
vphi phisrc 0 pwl(0 {vboost} 1n {vboost} 1.1n 0)
rphi phisrc phi_top 100

* Bottom plates
* Every group of a side tracks the input vd and then goes to 0.6 V with the other side, as in a
* conversion whose threshold is zero, so the flip point of vd is the offset at the slice input.
.param vd=0
vbp bpsrc 0 pwl(0 {0.6 + vd/2} 1.2n {0.6 + vd/2} 1.3n 0.6)
vbn bnsrc 0 pwl(0 {0.6 - vd/2} 1.2n {0.6 - vd/2} 1.3n 0.6)
rbp bpsrc bp 100
rbn bnsrc bn 100

* Comparator clock
vck cksrc 0 pwl(0 0 1.6n 0 1.7n {vdd})
rck cksrc ck 100

* Slice under test
xs bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bn bn bn bn bn bn bn bn bn bn bn bn bn bn bn phi_top vcm ck outp outn dec vdd 0 slice

* Output loads
xrdyp1 rdy outp vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrdyp2 rdy outn vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xrdyn1 rdy outp mid 0 sg13_lv_nmos w=2u l=0.13u
xrdyn2 mid outn 0 0 sg13_lv_nmos w=2u l=0.13u
xrdyn3 rdy outn mid2 0 sg13_lv_nmos w=2u l=0.13u
xrdyn4 mid2 outp 0 0 sg13_lv_nmos w=2u l=0.13u
crdy rdy 0 3f
cwoutp outp 0 5f
cwoutn outn 0 5f
xlogn decl dec 0 0 sg13_lv_nmos w=0.5u l=0.13u
xlogp decl dec vdd vdd sg13_lv_pmos w=1u l=0.13u
cwdec dec 0 5f

.control
set num_threads=1
save outp outn

* Search the flip point
* The extracted slice names its inner nets after the layout, so the outputs are read. A step
* close to the flip point that is still metastable when the window ends reads as below it,
* which moves the result by less than the last step.
set low = -0.04
set high = 0.04
let step = 0
while step < 10
  let middle = ($low + $high)/2
  set middlevalue = "$&middle"
  alterparam vd = $middlevalue
  reset
  tran 5p 3.2n 0 10p
  meas tran lowp find v(outp) at=3.1n
  meas tran lown find v(outn) at=3.1n
  if lown < lowp
    set high = $middlevalue
  else
    set low = $middlevalue
  end
  echo "step $&step vd = $middlevalue"
  let step = step + 1
end

* Report
let offset = 1000*($low + $high)/2
echo "offset_mv = $&offset"
.endc
.end

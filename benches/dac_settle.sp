* DAC bottom-plate settling

.include ../cells/slice.sp

vdd vdd 0 {vdd}

* References through 5 ohm
vrefp refp_src 0 1.0
rrefp refp_src refp 5
vrefn refn_src 0 0.2
rrefn refn_src refn 5
xrefgen refp refn vcm 0 refgen

* Clock through 50 ohm, starting in hold, rising edges at 4.383 and 11.05 ns
vclk clk_src 0 pulse({vdd} 0 1n 100p 100p 3.2333n 6.6667n)
rclk clk_src clk 50

* Input at the +0.9 V overrange
vinp_src vinp_src 0 1.05
vinn_src vinn_src 0 0.15
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* Cycle-1 bits, then the cycle-2 bits of a coarse word of all ones
* Every group still at zero and the switched units of each DAC step to one together,
* which draws the most reference charge that a cycle-2 step can.
rhi vdd hi 100
rlo lo 0 100
vstep step_src 0 pwl(0 0 13n 0 13.1n {vdd})
rstep1 step_src step1 100
rstep2 step_src step2 100
rstep3 step_src step3 100
rstep4 step_src step4 100
rstep5 step_src step5 100
rstep6 step_src step6 100
rstep7 step_src step7 100

* Comparators held in reset
rck ck 0 100

* Sampling clocks and bootstrapped gates
xsampclk clk vcm phi_top phi_trk en_drv held tmo1 trk vdd 0 sampclk
xbootp vinp gp phi_trk vdd 0 bootstrap
xbootn vinn gn phi_trk vdd 0 bootstrap

* Seven DACs
xdrv1 hi step1 step1 step1 step1 step1 step1 step1 en_drv gp gn vinp vinn bp1_0 bp1_1 bp1_2 bp1_3 bp1_4 bp1_5 bp1_6 bpu1 bpz1 bn1_0 bn1_1 bn1_2 bn1_3 bn1_4 bn1_5 bn1_6 bnu1 bnz1 refp refn vdd 0 dac_driver units=1
.include dac_slices.sp
xdrv2 hi hi step2 step2 step2 step2 step2 step2 en_drv gp gn vinp vinn bp2_0 bp2_1 bp2_2 bp2_3 bp2_4 bp2_5 bp2_6 bpu2 bpz2 bn2_0 bn2_1 bn2_2 bn2_3 bn2_4 bn2_5 bn2_6 bnu2 bnz2 refp refn vdd 0 dac_driver units=2
xdrv3 hi hi hi step3 step3 step3 step3 step3 en_drv gp gn vinp vinn bp3_0 bp3_1 bp3_2 bp3_3 bp3_4 bp3_5 bp3_6 bpu3 bpz3 bn3_0 bn3_1 bn3_2 bn3_3 bn3_4 bn3_5 bn3_6 bnu3 bnz3 refp refn vdd 0 dac_driver units=3
xdrv4 hi hi hi hi step4 step4 step4 step4 en_drv gp gn vinp vinn bp4_0 bp4_1 bp4_2 bp4_3 bp4_4 bp4_5 bp4_6 bpu4 bpz4 bn4_0 bn4_1 bn4_2 bn4_3 bn4_4 bn4_5 bn4_6 bnu4 bnz4 refp refn vdd 0 dac_driver units=4
xdrv5 hi hi hi hi hi step5 step5 step5 en_drv gp gn vinp vinn bp5_0 bp5_1 bp5_2 bp5_3 bp5_4 bp5_5 bp5_6 bpu5 bpz5 bn5_0 bn5_1 bn5_2 bn5_3 bn5_4 bn5_5 bn5_6 bnu5 bnz5 refp refn vdd 0 dac_driver units=5
xdrv6 hi hi hi hi hi hi step6 step6 en_drv gp gn vinp vinn bp6_0 bp6_1 bp6_2 bp6_3 bp6_4 bp6_5 bp6_6 bpu6 bpz6 bn6_0 bn6_1 bn6_2 bn6_3 bn6_4 bn6_5 bn6_6 bnu6 bnz6 refp refn vdd 0 dac_driver units=6
xdrv7 hi hi hi hi hi hi hi step7 en_drv gp gn vinp vinn bp7_0 bp7_1 bp7_2 bp7_3 bp7_4 bp7_5 bp7_6 bpu7 bpz7 bn7_0 bn7_1 bn7_2 bn7_3 bn7_4 bn7_5 bn7_6 bnu7 bnz7 refp refn vdd 0 dac_driver units=7

* Logic inputs on the clock outputs
ctrk trk 0 5f
cheld held 0 5f
ctmo1 tmo1 0 5f

* Give the dynamic nodes of the boosters a DC path, or the operating point fails.
.options rshunt=1e12

* Start the floating top plates and their units at vcm
* In hold at time zero the top plates have no DC path, and from the operating point's
* level they pull vcm 0.3 V down at the first track, which takes the divider 20 ns to undo.
.include $ROOT/build/state/initial_state_slices.sp

.csparam vhalf={vdd/2}

.control
set num_threads=1
save clk phi_top en_drv held step1 xdac.xslice1.topp xdac.xslice1.topn bp1_0 bp1_1 bp1_2 bp1_3 bp1_4 bp1_5 bp1_6 bpu1 bpz1 bn1_0 bn1_1 bn1_2 bn1_3 bn1_4 bn1_5 bn1_6 bnu1 bnz1 bp2_0 bp2_1 bp2_2 bp2_3 bp2_4 bp2_5 bp2_6 bpu2 bpz2 bn2_0 bn2_1 bn2_2 bn2_3 bn2_4 bn2_5 bn2_6 bnu2 bnz2 bp3_0 bp3_1 bp3_2 bp3_3 bp3_4 bp3_5 bp3_6 bpu3 bpz3 bn3_0 bn3_1 bn3_2 bn3_3 bn3_4 bn3_5 bn3_6 bnu3 bnz3 bp4_0 bp4_1 bp4_2 bp4_3 bp4_4 bp4_5 bp4_6 bpu4 bpz4 bn4_0 bn4_1 bn4_2 bn4_3 bn4_4 bn4_5 bn4_6 bnu4 bnz4 bp5_0 bp5_1 bp5_2 bp5_3 bp5_4 bp5_5 bp5_6 bpu5 bpz5 bn5_0 bn5_1 bn5_2 bn5_3 bn5_4 bn5_5 bn5_6 bnu5 bnz5 bp6_0 bp6_1 bp6_2 bp6_3 bp6_4 bp6_5 bp6_6 bpu6 bpz6 bn6_0 bn6_1 bn6_2 bn6_3 bn6_4 bn6_5 bn6_6 bnu6 bnz6 bp7_0 bp7_1 bp7_2 bp7_3 bp7_4 bp7_5 bp7_6 bpu7 bpz7 bn7_0 bn7_1 bn7_2 bn7_3 bn7_4 bn7_5 bn7_6 bnu7 bnz7 
echo "running dac_settle"
tran 2p 14.35n 0 20p

* Time the aperture, the enable and the bit step
meas tran t_top when v(phi_top)=1.0 fall=2
meas tran t_en when v(en_drv)=vhalf rise=2
meas tran t_held when v(held)=vhalf rise=2
meas tran t_bit when v(step1)=vhalf rise=1

* Settle every bottom plate to 3 mV of its value before the bit step
* The bit step comes 2 ns after the edge, so that the slow corners have settled by then.
let worst = 0
foreach plate bp1_0 bp1_1 bp1_2 bp1_3 bp1_4 bp1_5 bp1_6 bpu1 bpz1 bn1_0 bn1_1 bn1_2 bn1_3 bn1_4 bn1_5 bn1_6 bnu1 bnz1 bp2_0 bp2_1 bp2_2 bp2_3 bp2_4 bp2_5 bp2_6 bpu2 bpz2 bn2_0 bn2_1 bn2_2 bn2_3 bn2_4 bn2_5 bn2_6 bnu2 bnz2 bp3_0 bp3_1 bp3_2 bp3_3 bp3_4 bp3_5 bp3_6 bpu3 bpz3 bn3_0 bn3_1 bn3_2 bn3_3 bn3_4 bn3_5 bn3_6 bnu3 bnz3 bp4_0 bp4_1 bp4_2 bp4_3 bp4_4 bp4_5 bp4_6 bpu4 bpz4 bn4_0 bn4_1 bn4_2 bn4_3 bn4_4 bn4_5 bn4_6 bnu4 bnz4 bp5_0 bp5_1 bp5_2 bp5_3 bp5_4 bp5_5 bp5_6 bpu5 bpz5 bn5_0 bn5_1 bn5_2 bn5_3 bn5_4 bn5_5 bn5_6 bnu5 bnz5 bp6_0 bp6_1 bp6_2 bp6_3 bp6_4 bp6_5 bp6_6 bpu6 bpz6 bn6_0 bn6_1 bn6_2 bn6_3 bn6_4 bn6_5 bn6_6 bnu6 bnz6 bp7_0 bp7_1 bp7_2 bp7_3 bp7_4 bp7_5 bp7_6 bpu7 bpz7 bn7_0 bn7_1 bn7_2 bn7_3 bn7_4 bn7_5 bn7_6 bnu7 bnz7 
  meas tran final find v($plate) at=12.95n
  let error = abs(v($plate) - final)
  meas tran t_settle when error=3m fall=last from=11n to=12.95n
  let settle = t_settle - t_en
  if settle > worst
    let worst = settle
  end
end
let settle_ps = worst*1e12
let settle_ap_ps = (worst + t_en - t_top)*1e12
let held_margin_ps = (t_held - t_en - worst)*1e12
echo "settle_ps = $&settle_ps"
echo "settle_ap_ps = $&settle_ap_ps"
echo "held_margin_ps = $&held_margin_ps"

* Settle the plates that switch at the cycle-2 bit step
let worst = 0
foreach plate bp1_1 bn1_1 bp1_2 bn1_2 bp1_3 bn1_3 bp1_4 bn1_4 bp1_5 bn1_5 bp1_6 bn1_6 bpu1 bnu1 bp2_2 bn2_2 bp2_3 bn2_3 bp2_4 bn2_4 bp2_5 bn2_5 bp2_6 bn2_6 bpu2 bnu2 bp3_3 bn3_3 bp3_4 bn3_4 bp3_5 bn3_5 bp3_6 bn3_6 bpu3 bnu3 bp4_4 bn4_4 bp4_5 bn4_5 bp4_6 bn4_6 bpu4 bnu4 bp5_5 bn5_5 bp5_6 bn5_6 bpu5 bnu5 bp6_6 bn6_6 bpu6 bnu6 bpu7 bnu7 
  meas tran final find v($plate) at=14.3n
  let error = abs(v($plate) - final)
  meas tran t_settle when error=3m fall=last from=12.95n to=14.3n
  let settle = t_settle - t_bit
  if settle > worst
    let worst = settle
  end
end
let settle_bit_ps = worst*1e12
echo "settle_bit_ps = $&settle_bit_ps"

* Full-scale step on the top plates of DAC 1
let top = v(xdac.xslice1.topp) - v(xdac.xslice1.topn)
meas tran top_track find top at=10.9n
meas tran top_final find top at=12.95n
let top_step_v = top_final - top_track
echo "top_step_v = $&top_step_v"
let top_error = abs(top - top_final)
meas tran t_top_settle when top_error=3m fall=last from=11n to=12.95n
let top_settle_ps = (t_top_settle - t_en)*1e12
echo "top_settle_ps = $&top_settle_ps"
.endc
.end

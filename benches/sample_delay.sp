* Effective sampling delay

.include ../cells/slice.sp

* Supplies, one per block so that each block's energy can be read
vdd vdd 0 {vdd}
vddsc vdd_sc 0 {vdd}
vddbt vdd_bt 0 {vdd}
vdddrv vdd_drv 0 {vdd}

* References through 5 ohm
vrefp refp_src 0 1.0
rrefp refp_src refp 5
vrefn refn_src 0 0.2
rrefn refn_src refn 5
xrefgen refp refn vcm 0 refgen

* Clock through 50 ohm, starting in hold, rising edges at 4.383, 11.05 and 17.717 ns
vclk clk_src 0 pulse({vdd} 0 1n 100p 100p 3.2333n 6.6667n)
rclk clk_src clk 50

* Logic levels for the bits
rhi vdd hi 100
rlo lo 0 100

* Comparators held in reset
rck ck 0 100

* Differential input through 100 ohm per side
* Conversions 1 and 2 hold -0.1 V and +0.1 V to calibrate the top-plate gain. Conversion 3
* samples a 0.5 V/ns ramp that crosses zero at the 50 % point of its clock edge.
vdiff d 0 pwl(0 -0.1 6.68n -0.1 6.78n 0.1 13.35n 0.1 13.45n -0.75 16.2167n -0.75 19.7167n 1.0)
einp vinp_src 0 value={0.6+v(d)/2}
einn vinn_src 0 value={0.6-v(d)/2}
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* Sampling clocks and bootstrapped gates
xsampclk clk vcm phi_top phi_trk en_drv held tmo1 trk vdd_sc 0 sampclk
xbootp vinp gp phi_trk vdd_bt 0 bootstrap
xbootn vinn gn phi_trk vdd_bt 0 bootstrap

* Seven DACs on their cycle-1 bits, DAC k compares against 8(k - 4) LSB
xdrv1 hi lo lo lo lo lo lo lo en_drv gp gn vinp vinn bp1_0 bp1_1 bp1_2 bp1_3 bp1_4 bp1_5 bp1_6 bpu1 bpz1 bn1_0 bn1_1 bn1_2 bn1_3 bn1_4 bn1_5 bn1_6 bnu1 bnz1 refp refn vdd_drv 0 dac_driver units=1
.include dac_slices.sp
xdrv2 hi hi lo lo lo lo lo lo en_drv gp gn vinp vinn bp2_0 bp2_1 bp2_2 bp2_3 bp2_4 bp2_5 bp2_6 bpu2 bpz2 bn2_0 bn2_1 bn2_2 bn2_3 bn2_4 bn2_5 bn2_6 bnu2 bnz2 refp refn vdd_drv 0 dac_driver units=2
xdrv3 hi hi hi lo lo lo lo lo en_drv gp gn vinp vinn bp3_0 bp3_1 bp3_2 bp3_3 bp3_4 bp3_5 bp3_6 bpu3 bpz3 bn3_0 bn3_1 bn3_2 bn3_3 bn3_4 bn3_5 bn3_6 bnu3 bnz3 refp refn vdd_drv 0 dac_driver units=3
xdrv4 hi hi hi hi lo lo lo lo en_drv gp gn vinp vinn bp4_0 bp4_1 bp4_2 bp4_3 bp4_4 bp4_5 bp4_6 bpu4 bpz4 bn4_0 bn4_1 bn4_2 bn4_3 bn4_4 bn4_5 bn4_6 bnu4 bnz4 refp refn vdd_drv 0 dac_driver units=4
xdrv5 hi hi hi hi hi lo lo lo en_drv gp gn vinp vinn bp5_0 bp5_1 bp5_2 bp5_3 bp5_4 bp5_5 bp5_6 bpu5 bpz5 bn5_0 bn5_1 bn5_2 bn5_3 bn5_4 bn5_5 bn5_6 bnu5 bnz5 refp refn vdd_drv 0 dac_driver units=5
xdrv6 hi hi hi hi hi hi lo lo en_drv gp gn vinp vinn bp6_0 bp6_1 bp6_2 bp6_3 bp6_4 bp6_5 bp6_6 bpu6 bpz6 bn6_0 bn6_1 bn6_2 bn6_3 bn6_4 bn6_5 bn6_6 bnu6 bnz6 refp refn vdd_drv 0 dac_driver units=6
xdrv7 hi hi hi hi hi hi hi lo en_drv gp gn vinp vinn bp7_0 bp7_1 bp7_2 bp7_3 bp7_4 bp7_5 bp7_6 bpu7 bpz7 bn7_0 bn7_1 bn7_2 bn7_3 bn7_4 bn7_5 bn7_6 bnu7 bnz7 refp refn vdd_drv 0 dac_driver units=7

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
.csparam vsupply={vdd}

.control
set num_threads=1
save clk trk phi_top phi_trk en_drv held tmo1 d vinp vinn gp gn bp4_0 bn4_0 xdac.xslice4.topp xdac.xslice4.topn
save vdd#branch vddsc#branch vddbt#branch vdddrv#branch vrefp#branch vrefn#branch
echo "running sample_delay"
tran 5p 19.7n 0 20p

* Calibrate the top-plate gain 1.9 ns after each edge and find when the ramp was sampled
let top = v(xdac.xslice4.topp) - v(xdac.xslice4.topn)
meas tran top1 find top at=6.2833n
meas tran top2 find top at=12.95n
meas tran top3 find top at=19.6167n
let top_gain = (top2 - top1)/0.2
let sampled = -0.1 + (top3 - top1)/top_gain
let aperture_error_ps = sampled/0.5e9*1e12
echo "top_gain = $&top_gain"
echo "aperture_error_ps = $&aperture_error_ps"

* Tracking time constant, the lag of the sampled voltage behind the source on the ramp
let held_diff = v(bp4_0) - v(bn4_0) - top
let lag = v(d) - held_diff
meas tran lag_v find lag at=17.69n
let tau_ps = lag_v/0.5e9*1e12
let t_ap_ps = aperture_error_ps + tau_ps
echo "tau_ps = $&tau_ps"
echo "t_ap_ps = $&t_ap_ps"

* Time the clock outputs from the second rising edge
meas tran t_rise2 when v(clk)=vhalf rise=2
meas tran t_top when v(phi_top)=1.0 fall=1 from=11n
meas tran t_trk when v(phi_trk)=vhalf fall=1 from=11n
meas tran t_en when v(en_drv)=vhalf rise=1 from=11n
meas tran t_held when v(held)=vhalf rise=1 from=11n
meas tran t_tmo when v(tmo1)=vhalf rise=1 from=11n
let phi_top_fall_ps = (t_top - t_rise2)*1e12
let phi_trk_fall_ps = (t_trk - t_rise2)*1e12
let en_drv_rise_ps = (t_en - t_rise2)*1e12
let held_rise_ps = (t_held - t_rise2)*1e12
let tmo1_after_held_ps = (t_tmo - t_held)*1e12
echo "phi_top_fall_ps = $&phi_top_fall_ps"
echo "phi_trk_fall_ps = $&phi_trk_fall_ps"
echo "en_drv_rise_ps = $&en_drv_rise_ps"
echo "held_rise_ps = $&held_rise_ps"
echo "tmo1_after_held_ps = $&tmo1_after_held_ps"

* Time the track edge from the falling edge after it
meas tran t_fall when v(clk)=vhalf fall=1 from=14n
meas tran t_trk_rise when v(trk)=vhalf rise=1 from=14n
meas tran t_held_off when v(held)=vhalf fall=1 from=14n
meas tran t_en_off when v(en_drv)=vhalf fall=1 from=14n
meas tran t_tmo_off when v(tmo1)=vhalf fall=1 from=14n
meas tran t_phi_trk_on when v(phi_trk)=vhalf rise=1 from=14n
meas tran t_top_on when v(phi_top)=1.0 rise=1 from=14n
let t_d_ns = (t_trk_rise - t_fall)*1e9
let held_fall_ps = (t_held_off - t_trk_rise)*1e12
let en_drv_fall_ps = (t_en_off - t_trk_rise)*1e12
let tmo1_fall_ps = (t_tmo_off - t_trk_rise)*1e12
let phi_trk_rise_ps = (t_phi_trk_on - t_trk_rise)*1e12
let phi_top_rise_ps = (t_top_on - t_trk_rise)*1e12
echo "t_d_ns = $&t_d_ns"
echo "held_fall_ps = $&held_fall_ps"
echo "en_drv_fall_ps = $&en_drv_fall_ps"
echo "tmo1_fall_ps = $&tmo1_fall_ps"
echo "phi_trk_rise_ps = $&phi_trk_rise_ps"
echo "phi_top_rise_ps = $&phi_top_rise_ps"

* Conversion window and track phase
meas tran t_top3 when v(phi_top)=1.0 fall=1 from=17.7n
let window_ns = (t_trk_rise - t_rise2)*1e9
let track_ns = (t_top3 - t_trk_rise)*1e9
echo "window_ns = $&window_ns"
echo "track_ns = $&track_ns"

* Boosted level of the top switches before the ramp's edge
meas tran phi_top_high_v max v(phi_top) from=17n to=17.69n
echo "phi_top_high_v = $&phi_top_high_v"

* Energy per conversion over the second clock period
meas tran t_rise when v(clk)=vhalf rise=3
meas tran q_sc integ vddsc#branch from=t_rise2 to=t_rise
meas tran q_bt integ vddbt#branch from=t_rise2 to=t_rise
meas tran q_drv integ vdddrv#branch from=t_rise2 to=t_rise
meas tran q_refp integ vrefp#branch from=t_rise2 to=t_rise
meas tran q_refn integ vrefn#branch from=t_rise2 to=t_rise
let sampclk_pj = -q_sc*vsupply*1e12
let bootstrap_pj = -q_bt*vsupply*1e12
let driver_pj = -q_drv*vsupply*1e12
let reference_pj = -(q_refp*1.0 + q_refn*0.2)*1e12
echo "sampclk_pj = $&sampclk_pj"
echo "bootstrap_pj = $&bootstrap_pj"
echo "driver_pj = $&driver_pj"
echo "reference_pj = $&reference_pj"
.endc
.end

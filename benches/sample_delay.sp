* Effective sampling delay

.include ../cells/slice.sp

vdd vdd 0 {vdd}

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
xsampclk clk vcm phi_top phi_trk en_drv held tmo1 vdd 0 sampclk
xbootp vinp gp phi_trk vdd 0 bootstrap
xbootn vinn gn phi_trk vdd 0 bootstrap

* DAC 4 with its driver on its cycle-1 bits
xdrv4 hi hi hi hi lo lo lo lo lo lo lo lo lo lo lo en_drv gp gn vinp vinn bp4_0 bp4_1 bp4_2 bp4_3 bp4_4 bp4_5 bp4_6 bp4_7 bp4_8 bp4_9 bp4_10 bp4_11 bp4_12 bp4_13 bp4_14 bn4_0 bn4_1 bn4_2 bn4_3 bn4_4 bn4_5 bn4_6 bn4_7 bn4_8 bn4_9 bn4_10 bn4_11 bn4_12 bn4_13 bn4_14 refp refn vdd 0 dac_driver
xslice4 bp4_0 bp4_1 bp4_2 bp4_3 bp4_4 bp4_5 bp4_6 bp4_7 bp4_8 bp4_9 bp4_10 bp4_11 bp4_12 bp4_13 bp4_14 bn4_0 bn4_1 bn4_2 bn4_3 bn4_4 bn4_5 bn4_6 bn4_7 bn4_8 bn4_9 bn4_10 bn4_11 bn4_12 bn4_13 bn4_14 phi_top vcm ck outp outn vdd 0 slice

* Legs, capacitors and top switches of the other six DACs
xlegp8 vinp gp restp8 0 sg13_lv_nmos w=84u l=0.13u
xlegp1 vinp gp restp1 0 sg13_lv_nmos w=12u l=0.13u
xlegn8 vinn gn restn8 0 sg13_lv_nmos w=84u l=0.13u
xlegn1 vinn gn restn1 0 sg13_lv_nmos w=12u l=0.13u
xcrestp8 restp8 resttopp cap_cmim w=25.9u l=25.9u   ; six DACs of 168 fF
xcrestp1 restp1 resttopp cap_cmim w=9.8u l=9.8u   ; six DACs of 24 fF
xcrestn8 restn8 resttopn cap_cmim w=25.9u l=25.9u
xcrestn1 restn1 resttopn cap_cmim w=9.8u l=9.8u
xswrestp resttopp phi_top vcm 0 sg13_lv_nmos w=48u l=0.13u
xswrestn resttopn phi_top vcm 0 sg13_lv_nmos w=48u l=0.13u

* Give the dynamic nodes of the boosters a DC path, or the operating point fails.
.options rshunt=1e12

.control
set num_threads=1
tran 5p 19.7n

* Calibrate the top-plate gain 1.9 ns after each edge and find when the ramp was sampled
let top = v(xslice4.topp) - v(xslice4.topn)
meas tran top1 find top at=6.2833n
meas tran top2 find top at=12.95n
meas tran top3 find top at=19.6167n
let top_gain = (top2 - top1)/0.2
let sampled = -0.1 + (top3 - top1)/top_gain
let aperture_error_ps = sampled/0.5e9*1e12
echo "top_gain = $&top_gain"
echo "aperture_error_ps = $&aperture_error_ps"

* Time the clock outputs from the ramp's rising edge
meas tran t_rise when v(clk)=0.6 rise=3
meas tran t_top when v(phi_top)=1.0 fall=3
meas tran t_trk when v(phi_trk)=0.6 fall=3
meas tran t_en when v(en_drv)=0.6 rise=3
meas tran t_held when v(held)=0.6 rise=3
meas tran t_held2 when v(held)=0.6 rise=2
meas tran t_tmo when v(tmo1)=0.6 rise=2
let phi_top_fall_ps = (t_top - t_rise)*1e12
let phi_trk_fall_ps = (t_trk - t_rise)*1e12
let en_drv_rise_ps = (t_en - t_rise)*1e12
let held_rise_ps = (t_held - t_rise)*1e12
let tmo1_after_held_ps = (t_tmo - t_held2)*1e12
echo "phi_top_fall_ps = $&phi_top_fall_ps"
echo "phi_trk_fall_ps = $&phi_trk_fall_ps"
echo "en_drv_rise_ps = $&en_drv_rise_ps"
echo "held_rise_ps = $&held_rise_ps"
echo "tmo1_after_held_ps = $&tmo1_after_held_ps"

* Time them from the falling edge before it
meas tran t_fall when v(clk)=0.6 fall=3
meas tran t_held_off when v(held)=0.6 fall=3
meas tran t_en_off when v(en_drv)=0.6 fall=3
meas tran t_tmo_off when v(tmo1)=0.6 fall=3
meas tran t_trk_on when v(phi_trk)=0.6 rise=3
meas tran t_top_on when v(phi_top)=1.0 rise=3
let held_fall_ps = (t_held_off - t_fall)*1e12
let en_drv_fall_ps = (t_en_off - t_fall)*1e12
let tmo1_fall_ps = (t_tmo_off - t_fall)*1e12
let phi_trk_rise_ps = (t_trk_on - t_fall)*1e12
let phi_top_rise_ps = (t_top_on - t_fall)*1e12
echo "held_fall_ps = $&held_fall_ps"
echo "en_drv_fall_ps = $&en_drv_fall_ps"
echo "tmo1_fall_ps = $&tmo1_fall_ps"
echo "phi_trk_rise_ps = $&phi_trk_rise_ps"
echo "phi_top_rise_ps = $&phi_top_rise_ps"

* Boosted level of the top switches before the ramp's edge
meas tran phi_top_high_v max v(phi_top) from=17n to=17.6n
echo "phi_top_high_v = $&phi_top_high_v"
.endc
.end

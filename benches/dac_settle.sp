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

* DAC 1 cycle-1 bits, then G4 steps to one as in cycle 2
rhi vdd hi 100
rlo lo 0 100
vbit3 bit3_src 0 pwl(0 0 12.2n 0 12.3n {vdd})
rbit3 bit3_src bit3 100

* Comparator held in reset
rck ck 0 100

* Sampling clocks and bootstrapped gates
xsampclk clk vcm phi_top phi_trk en_drv held tmo1 vdd 0 sampclk
xbootp vinp gp phi_trk vdd 0 bootstrap
xbootn vinn gn phi_trk vdd 0 bootstrap

* DAC under test
xdrv1 hi lo lo bit3 lo lo lo lo lo lo lo lo lo lo lo en_drv gp gn vinp vinn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 refp refn vdd 0 dac_driver
xslice1 bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 phi_top vcm ck outp outn vdd 0 slice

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
tran 2p 13.7n

* Time the enable and the bit step
meas tran t_en when v(en_drv)=0.6 rise=2
meas tran t_bit when v(bit3)=0.6 rise=1
let worst = 0

* Settle every bottom plate to 3 mV of its value before the bit step
foreach plate bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14
  meas tran final find v($plate) at=12.15n
  let error = abs(v($plate) - final)
  meas tran t_settle when error=3m fall=last from=11n to=12.15n
  let settle = t_settle - t_en
  if settle > worst
    let worst = settle
  end
end
let settle_ps = worst*1e12
echo "settle_ps = $&settle_ps"

* Settle the G4 plates after the cycle-2 bit step
let worst = 0
foreach plate bp3 bn3
  meas tran final find v($plate) at=13.65n
  let error = abs(v($plate) - final)
  meas tran t_settle when error=3m fall=last from=12.15n to=13.65n
  let settle = t_settle - t_bit
  if settle > worst
    let worst = settle
  end
end
let settle_bit_ps = worst*1e12
echo "settle_bit_ps = $&settle_bit_ps"

* Full-scale step on the top plates
let top = v(xslice1.topp) - v(xslice1.topn)
meas tran top_track find top at=10.9n
meas tran top_final find top at=12.15n
let top_step_v = top_final - top_track
echo "top_step_v = $&top_step_v"
let top_error = abs(top - top_final)
meas tran t_top when top_error=3m fall=last from=11n to=12.15n
let top_settle_ps = (t_top - t_en)*1e12
echo "top_settle_ps = $&top_settle_ps"
.endc
.end

* Steady common mode under conversion

.include ../cells/slice.sp

vdd vdd 0 {vdd}

* References through 5 ohm
vrefp refp_src 0 1.0
rrefp refp_src refp 5
vrefn refn_src 0 0.2
rrefn refn_src refn 5
xrefgen refp refn vcm 0 refgen

* Unloaded copy of the divider for its own level
xrefgen_idle refp refn vcm_idle 0 refgen

* Clock through 50 ohm
.param period={1/150e6}
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rclk clk_src clk 50

* Sampling clocks
xsampclk clk vcm phi_top phi_trk en_drv held tmo1 trk vdd 0 sampclk

* Bottom plates
* Each plate tracks the input, a full-scale sine at 31/64 of the clock, and in hold moves to
* refp or refn as a cycle-1 group would, so the top plates swing as in a conversion. Both
* sides move in opposite directions, as the drivers move them.
.param fin={31/64/period}
vin sin_src 0 sin(0 0.4 {fin})
bplate_p platep 0 v={v(trk) > vdd/2 ? 0.6 + v(sin_src)/2 : 0.6 + 0.4*sgn(v(sin_src) + 0.05)}
bplate_n platen 0 v={v(trk) > vdd/2 ? 0.6 - v(sin_src)/2 : 0.6 - 0.4*sgn(v(sin_src) + 0.05)}
rplatep platep bp 100
rplaten platen bn 100

* Comparator clock, two decisions in each conversion
vck ck_src 0 pulse(0 {vdd} 2.3n 100p 100p 0.7n {period/2})
rck ck_src ck 100

* Seven slices on the same plates, one level down as in the converter
.subckt shared_slices bp bn outp1 outn1 dec1 outp2 outn2 dec2 outp3 outn3 dec3 outp4 outn4 dec4
+ outp5 outn5 dec5 outp6 outn6 dec6 outp7 outn7 dec7 phi_top vcm ck vdd
xslice1 bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bn bn bn bn bn bn bn bn bn bn bn bn bn bn bn phi_top vcm ck outp1 outn1 dec1 vdd 0 slice
xslice2 bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bn bn bn bn bn bn bn bn bn bn bn bn bn bn bn phi_top vcm ck outp2 outn2 dec2 vdd 0 slice
xslice3 bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bn bn bn bn bn bn bn bn bn bn bn bn bn bn bn phi_top vcm ck outp3 outn3 dec3 vdd 0 slice
xslice4 bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bn bn bn bn bn bn bn bn bn bn bn bn bn bn bn phi_top vcm ck outp4 outn4 dec4 vdd 0 slice
xslice5 bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bn bn bn bn bn bn bn bn bn bn bn bn bn bn bn phi_top vcm ck outp5 outn5 dec5 vdd 0 slice
xslice6 bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bn bn bn bn bn bn bn bn bn bn bn bn bn bn bn phi_top vcm ck outp6 outn6 dec6 vdd 0 slice
xslice7 bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bn bn bn bn bn bn bn bn bn bn bn bn bn bn bn phi_top vcm ck outp7 outn7 dec7 vdd 0 slice
.ends
xdac bp bn outp1 outn1 dec1 outp2 outn2 dec2 outp3 outn3 dec3 outp4 outn4 dec4 outp5 outn5 dec5
+ outp6 outn6 dec6 outp7 outn7 dec7 phi_top vcm ck vdd shared_slices

* Start from the steady track state
.include $ROOT/build/state/initial_state_slices.sp
.ic v(vcm_idle)=0.775 v(xrefgen_idle.xcdecap.1)=0.775 v(bp)=0.6 v(bn)=0.6

* Give the dynamic nodes of the boosters a DC path, or the operating point fails.
.options rshunt=1e12

.tran 10p {1n + 24*period} 0 100p uic

* Windows for the measures
.csparam tmid={1n + 12*period} tmidend={1n + 14*period} tlate={1n + 22*period} tend={1n + 24*period}

.control
set num_threads=1
save vcm vcm_idle trk clk
run

* Compare the mean of vcm over two late periods with the divider's level
meas tran vcm_late avg v(vcm) from=$&tlate to=$&tend
meas tran vcm_mid avg v(vcm) from=$&tmid to=$&tmidend
meas tran vcm_ripple pp v(vcm) from=$&tlate to=$&tend
meas tran divider avg v(vcm_idle) from=$&tlate to=$&tend
let vcm_shift_mv = 1000*(vcm_late - divider)
let vcm_drift_mv = 1000*(vcm_late - vcm_mid)
let vcm_ripple_mv = 1000*vcm_ripple
echo "vcm_steady_v = $&vcm_late"
echo "vcm_shift_mv = $&vcm_shift_mv"
echo "vcm_drift_mv = $&vcm_drift_mv"
echo "vcm_ripple_mv = $&vcm_ripple_mv"
.endc
.end

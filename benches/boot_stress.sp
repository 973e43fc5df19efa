* Bootstrap and top-switch stress

.include ../cells/slice.sp

vdd vdd 0 {vdd}

* References through 5 ohm
vrefp refp_src 0 1.0
rrefp refp_src refp 5
vrefn refn_src 0 0.2
rrefn refn_src refn 5
xrefgen refp refn vcm 0 refgen

* Clock through 50 ohm, starting in hold
vclk clk_src 0 pulse({vdd} 0 1n 100p 100p 3.2333n 6.6667n)
rclk clk_src clk 50

* Input at the +0.9 V overrange, so each side sits at one extreme
vinp_src vinp_src 0 1.05
vinn_src vinn_src 0 0.15
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* Logic levels for the bits
rhi vdd hi 100
rlo lo 0 100

* Comparator held in reset
rck ck 0 100

* Sampling clocks and bootstrapped gates
xsampclk clk vcm phi_top phi_trk en_drv held tmo1 vdd 0 sampclk
xbootp vinp gp phi_trk vdd 0 bootstrap
xbootn vinn gn phi_trk vdd 0 bootstrap

* One DAC on the DAC 1 cycle-1 bits, the largest top-plate swing
xdrv1 hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo en_drv gp gn vinp vinn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 refp refn vdd 0 dac_driver
xslice1 bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 phi_top vcm ck outp outn vdd 0 slice

* Legs, capacitors and top switches of the other six DACs
* Each side carries 42 legs of 2 um and 48 of 0.25 um, drawn here as two wide devices
* on the other DACs' bottom-plate capacitance.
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
tran 5p 12.5n

* Take the largest gate-to-channel and drain-to-source voltage of every device that
* touches a boosted node. Each pair is |a - b| over the whole run, max(m, x) = (m + x + |m - x|)/2.
* Bootstraps
let boot = 0
let x = vecmax(abs(v(gp) - v(vdd)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(gp) - v(xbootp.top)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(vdd) - v(xbootp.top)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(gp) - v(xbootp.mid)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(xbootp.pgate) - v(xbootp.top)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(xbootp.pgate) - v(gp)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(vdd) - v(xbootp.pgate)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(xbootp.pgate) - v(xbootp.kick)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(gp) - v(xbootp.bottom)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(xbootp.pgate) - v(xbootp.bottom)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(gp) - v(vinp)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(gn) - v(vdd)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(gn) - v(xbootn.top)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(vdd) - v(xbootn.top)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(gn) - v(xbootn.mid)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(xbootn.pgate) - v(xbootn.top)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(xbootn.pgate) - v(gn)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(vdd) - v(xbootn.pgate)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(xbootn.pgate) - v(xbootn.kick)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(gn) - v(xbootn.bottom)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(xbootn.pgate) - v(xbootn.bottom)))
let boot = (boot + x + abs(boot - x))/2
let x = vecmax(abs(v(gn) - v(vinn)))
let boot = (boot + x + abs(boot - x))/2

* Legs
let leg = 0
let x = vecmax(abs(v(gp) - v(vinp)))
let leg = (leg + x + abs(leg - x))/2
let x = vecmax(abs(v(gp) - v(bp0)))
let leg = (leg + x + abs(leg - x))/2
let x = vecmax(abs(v(gn) - v(vinn)))
let leg = (leg + x + abs(leg - x))/2
let x = vecmax(abs(v(gn) - v(bn0)))
let leg = (leg + x + abs(leg - x))/2

* Top-switch booster
let booster = 0
let x = vecmax(abs(v(phi_top) - v(vdd)))
let booster = (booster + x + abs(booster - x))/2
let x = vecmax(abs(v(phi_top) - v(xsampclk.ctop)))
let booster = (booster + x + abs(booster - x))/2
let x = vecmax(abs(v(vdd) - v(xsampclk.ctop)))
let booster = (booster + x + abs(booster - x))/2
let x = vecmax(abs(v(phi_top) - v(xsampclk.bgate)))
let booster = (booster + x + abs(booster - x))/2
let x = vecmax(abs(v(xsampclk.ctop) - v(xsampclk.bgate)))
let booster = (booster + x + abs(booster - x))/2
let x = vecmax(abs(v(vdd) - v(xsampclk.bgate)))
let booster = (booster + x + abs(booster - x))/2
let x = vecmax(abs(v(xsampclk.bgate) - v(xsampclk.bgatelow)))
let booster = (booster + x + abs(booster - x))/2
let x = vecmax(abs(v(xsampclk.bgate) - v(xsampclk.cboost)))
let booster = (booster + x + abs(booster - x))/2
let x = vecmax(abs(v(phi_top) - v(xsampclk.cboost)))
let booster = (booster + x + abs(booster - x))/2
let x = vecmax(abs(v(phi_top) - v(xsampclk.topmid)))
let booster = (booster + x + abs(booster - x))/2

* Top switches
let topswitch = 0
let x = vecmax(abs(v(phi_top) - v(xslice1.topp)))
let topswitch = (topswitch + x + abs(topswitch - x))/2
let x = vecmax(abs(v(phi_top) - v(vcm)))
let topswitch = (topswitch + x + abs(topswitch - x))/2
let x = vecmax(abs(v(phi_top) - v(xslice1.topn)))
let topswitch = (topswitch + x + abs(topswitch - x))/2
let stress_v = (boot + leg + abs(boot - leg))/2
let stress_v = (stress_v + booster + abs(stress_v - booster))/2
let stress_v = (stress_v + topswitch + abs(stress_v - topswitch))/2
echo "stress_v = $&stress_v"
echo "stress_boot_v = $&boot"
echo "stress_leg_v = $&leg"
echo "stress_booster_v = $&booster"
echo "stress_topswitch_v = $&topswitch"

* Check that the wells on the boosted nodes and the n+ nodes that swing stay reverse-biased
let well = vecmax(v(gp) - v(xbootp.top))
let x = vecmax(v(xbootp.pgate) - v(xbootp.top))
let well = (well + x + abs(well - x))/2
let x = vecmax(v(gn) - v(xbootn.top))
let well = (well + x + abs(well - x))/2
let x = vecmax(v(xbootn.pgate) - v(xbootn.top))
let well = (well + x + abs(well - x))/2
let x = vecmax(v(phi_top) - v(xsampclk.ctop))
let well = (well + x + abs(well - x))/2
let x = vecmax(v(xsampclk.bgate) - v(xsampclk.ctop))
let well = (well + x + abs(well - x))/2
echo "well_forward_v = $&well"
let nplus = vecmin(v(xbootp.bottom))
let x = vecmin(v(xbootn.bottom))
let nplus = (nplus + x - abs(nplus - x))/2
let x = vecmin(v(xslice1.topp))
let nplus = (nplus + x - abs(nplus - x))/2
let x = vecmin(v(xslice1.topn))
let nplus = (nplus + x - abs(nplus - x))/2
let x = vecmin(v(xsampclk.bgate))
let nplus = (nplus + x - abs(nplus - x))/2
let nplus_forward_v = -nplus
echo "nplus_forward_v = $&nplus_forward_v"
.endc
.end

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

* Comparators held in reset
rck ck 0 100

* Sampling clocks and bootstrapped gates
xsampclk clk vcm phi_top phi_trk en_drv held tmo1 trk vdd 0 sampclk
xbootp vinp gp phi_trk vdd 0 bootstrap
xbootn vinn gn phi_trk vdd 0 bootstrap

* Seven DACs on their cycle-1 bits
xdrv1 hi lo lo lo lo lo lo lo en_drv gp gn vinp vinn bp1_0 bp1_1 bp1_2 bp1_3 bp1_4 bp1_5 bp1_6 bpu1 bpz1 bn1_0 bn1_1 bn1_2 bn1_3 bn1_4 bn1_5 bn1_6 bnu1 bnz1 refp refn vdd 0 dac_driver units=1
.include dac_slices.sp
xdrv2 hi hi lo lo lo lo lo lo en_drv gp gn vinp vinn bp2_0 bp2_1 bp2_2 bp2_3 bp2_4 bp2_5 bp2_6 bpu2 bpz2 bn2_0 bn2_1 bn2_2 bn2_3 bn2_4 bn2_5 bn2_6 bnu2 bnz2 refp refn vdd 0 dac_driver units=2
xdrv3 hi hi hi lo lo lo lo lo en_drv gp gn vinp vinn bp3_0 bp3_1 bp3_2 bp3_3 bp3_4 bp3_5 bp3_6 bpu3 bpz3 bn3_0 bn3_1 bn3_2 bn3_3 bn3_4 bn3_5 bn3_6 bnu3 bnz3 refp refn vdd 0 dac_driver units=3
xdrv4 hi hi hi hi lo lo lo lo en_drv gp gn vinp vinn bp4_0 bp4_1 bp4_2 bp4_3 bp4_4 bp4_5 bp4_6 bpu4 bpz4 bn4_0 bn4_1 bn4_2 bn4_3 bn4_4 bn4_5 bn4_6 bnu4 bnz4 refp refn vdd 0 dac_driver units=4
xdrv5 hi hi hi hi hi lo lo lo en_drv gp gn vinp vinn bp5_0 bp5_1 bp5_2 bp5_3 bp5_4 bp5_5 bp5_6 bpu5 bpz5 bn5_0 bn5_1 bn5_2 bn5_3 bn5_4 bn5_5 bn5_6 bnu5 bnz5 refp refn vdd 0 dac_driver units=5
xdrv6 hi hi hi hi hi hi lo lo en_drv gp gn vinp vinn bp6_0 bp6_1 bp6_2 bp6_3 bp6_4 bp6_5 bp6_6 bpu6 bpz6 bn6_0 bn6_1 bn6_2 bn6_3 bn6_4 bn6_5 bn6_6 bnu6 bnz6 refp refn vdd 0 dac_driver units=6
xdrv7 hi hi hi hi hi hi hi lo en_drv gp gn vinp vinn bp7_0 bp7_1 bp7_2 bp7_3 bp7_4 bp7_5 bp7_6 bpu7 bpz7 bn7_0 bn7_1 bn7_2 bn7_3 bn7_4 bn7_5 bn7_6 bnu7 bnz7 refp refn vdd 0 dac_driver units=7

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
.csparam legon={0.6*vdd}

.control
set num_threads=1
echo "running boot_stress"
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

* Legs of every plate
let leg = 0
foreach plate bp1_0 bp1_1 bp1_2 bp1_3 bp1_4 bp1_5 bp1_6 bpu1 bpz1 bp7_0 bpu7 bpz7
  let x = vecmax(abs(v(gp) - v($plate)))
  let leg = (leg + x + abs(leg - x))/2
  let x = vecmax(abs(v(vinp) - v($plate)))
  let leg = (leg + x + abs(leg - x))/2
end
foreach plate bn1_0 bn1_1 bn1_2 bn1_3 bn1_4 bn1_5 bn1_6 bnu1 bnz1 bn7_0 bnu7 bnz7
  let x = vecmax(abs(v(gn) - v($plate)))
  let leg = (leg + x + abs(leg - x))/2
  let x = vecmax(abs(v(vinn) - v($plate)))
  let leg = (leg + x + abs(leg - x))/2
end
let x = vecmax(abs(v(gp) - v(vinp)))
let leg = (leg + x + abs(leg - x))/2
let x = vecmax(abs(v(gn) - v(vinn)))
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

* Top switches of every slice
let topswitch = 0
let x = vecmax(abs(v(phi_top) - v(vcm)))
let topswitch = (topswitch + x + abs(topswitch - x))/2
let x = vecmax(abs(v(phi_top) - v(xdac.xslice1.topp)))
let topswitch = (topswitch + x + abs(topswitch - x))/2
let x = vecmax(abs(v(phi_top) - v(xdac.xslice1.topn)))
let topswitch = (topswitch + x + abs(topswitch - x))/2
let x = vecmax(abs(v(phi_top) - v(xdac.xslice2.topp)))
let topswitch = (topswitch + x + abs(topswitch - x))/2
let x = vecmax(abs(v(phi_top) - v(xdac.xslice2.topn)))
let topswitch = (topswitch + x + abs(topswitch - x))/2
let x = vecmax(abs(v(phi_top) - v(xdac.xslice3.topp)))
let topswitch = (topswitch + x + abs(topswitch - x))/2
let x = vecmax(abs(v(phi_top) - v(xdac.xslice3.topn)))
let topswitch = (topswitch + x + abs(topswitch - x))/2
let x = vecmax(abs(v(phi_top) - v(xdac.xslice4.topp)))
let topswitch = (topswitch + x + abs(topswitch - x))/2
let x = vecmax(abs(v(phi_top) - v(xdac.xslice4.topn)))
let topswitch = (topswitch + x + abs(topswitch - x))/2
let x = vecmax(abs(v(phi_top) - v(xdac.xslice5.topp)))
let topswitch = (topswitch + x + abs(topswitch - x))/2
let x = vecmax(abs(v(phi_top) - v(xdac.xslice5.topn)))
let topswitch = (topswitch + x + abs(topswitch - x))/2
let x = vecmax(abs(v(phi_top) - v(xdac.xslice6.topp)))
let topswitch = (topswitch + x + abs(topswitch - x))/2
let x = vecmax(abs(v(phi_top) - v(xdac.xslice6.topn)))
let topswitch = (topswitch + x + abs(topswitch - x))/2
let x = vecmax(abs(v(phi_top) - v(xdac.xslice7.topp)))
let topswitch = (topswitch + x + abs(topswitch - x))/2
let x = vecmax(abs(v(phi_top) - v(xdac.xslice7.topn)))
let topswitch = (topswitch + x + abs(topswitch - x))/2

let stress_v = (boot + leg + abs(boot - leg))/2
let stress_v = (stress_v + booster + abs(stress_v - booster))/2
let stress_v = (stress_v + topswitch + abs(stress_v - topswitch))/2
echo "stress_v = $&stress_v"
echo "stress_boot_v = $&boot"
echo "stress_leg_v = $&leg"
echo "stress_booster_v = $&booster"
echo "stress_topswitch_v = $&topswitch"
let x = vecmax(v(gp) - v(xbootp.mid))
let y = vecmax(v(gn) - v(xbootn.mid))
let stress_cascode_v = (x + y + abs(x - y))/2
echo "stress_cascode_v = $&stress_cascode_v"

* Check that the wells on the boosted nodes and the n+ nodes that swing stay reverse-biased
* The bootstraps' PMOS sit in a well that follows the higher of vdd and the top plate.
let well = 0
foreach node gp xbootp.pgate xbootp.top vdd
  let x = vecmax(v($node) - v(xbootp.well))
  let well = (well + x + abs(well - x))/2
end
foreach node gn xbootn.pgate xbootn.top vdd
  let x = vecmax(v($node) - v(xbootn.well))
  let well = (well + x + abs(well - x))/2
end
let wellboot = well
let x = vecmax(v(phi_top) - v(xsampclk.ctop))
let well = (well + x + abs(well - x))/2
let x = vecmax(v(xsampclk.bgate) - v(xsampclk.ctop))
let well = (well + x + abs(well - x))/2
let well_forward_v = (well + abs(well))/2
echo "well_forward_v = $&well_forward_v"

* Report the bootstraps' own wells, and the input PMOS's drain on the bottom plate
let x = vecmax(v(xbootp.bottom) - v(vdd))
let wellboot = (wellboot + x + abs(wellboot - x))/2
let x = vecmax(v(xbootn.bottom) - v(vdd))
let wellboot = (wellboot + x + abs(wellboot - x))/2
let well_boot_v = (wellboot + abs(wellboot))/2
echo "well_boot_v = $&well_boot_v"
let nplus = vecmin(v(xbootp.bottom))
let x = vecmin(v(xbootn.bottom))
let nplus = (nplus + x - abs(nplus - x))/2
let x = vecmin(v(xsampclk.bgate))
let nplus = (nplus + x - abs(nplus - x))/2
let x = vecmin(v(xdac.xslice1.topp))
let nplus = (nplus + x - abs(nplus - x))/2
let x = vecmin(v(xdac.xslice1.topn))
let nplus = (nplus + x - abs(nplus - x))/2
let x = vecmin(v(xdac.xslice2.topp))
let nplus = (nplus + x - abs(nplus - x))/2
let x = vecmin(v(xdac.xslice2.topn))
let nplus = (nplus + x - abs(nplus - x))/2
let x = vecmin(v(xdac.xslice3.topp))
let nplus = (nplus + x - abs(nplus - x))/2
let x = vecmin(v(xdac.xslice3.topn))
let nplus = (nplus + x - abs(nplus - x))/2
let x = vecmin(v(xdac.xslice4.topp))
let nplus = (nplus + x - abs(nplus - x))/2
let x = vecmin(v(xdac.xslice4.topn))
let nplus = (nplus + x - abs(nplus - x))/2
let x = vecmin(v(xdac.xslice5.topp))
let nplus = (nplus + x - abs(nplus - x))/2
let x = vecmin(v(xdac.xslice5.topn))
let nplus = (nplus + x - abs(nplus - x))/2
let x = vecmin(v(xdac.xslice6.topp))
let nplus = (nplus + x - abs(nplus - x))/2
let x = vecmin(v(xdac.xslice6.topn))
let nplus = (nplus + x - abs(nplus - x))/2
let x = vecmin(v(xdac.xslice7.topp))
let nplus = (nplus + x - abs(nplus - x))/2
let x = vecmin(v(xdac.xslice7.topn))
let nplus = (nplus + x - abs(nplus - x))/2
let nplus_forward_v = (abs(nplus) - nplus)/2
echo "nplus_forward_v = $&nplus_forward_v"

* Report the bootstraps' own n+ nodes, including those the row above leaves out
let nboot = vecmin(v(xbootp.bottom))
foreach node xbootp.pgate xbootp.kick xbootp.mid xbootn.bottom xbootn.pgate xbootn.kick xbootn.mid
  let x = vecmin(v($node))
  let nboot = (nboot + x - abs(nboot - x))/2
end
let nplus_boot_v = (abs(nboot) - nboot)/2
echo "nplus_boot_v = $&nplus_boot_v"

* Legs on after the track edge, with each gate 0.6 vdd above its input
meas tran t_trk_rise when v(trk)=vhalf rise=2
let overdrive_p = v(gp) - v(vinp)
let overdrive_n = v(gn) - v(vinn)
meas tran t_gp_on when overdrive_p=legon rise=2
meas tran t_gn_on when overdrive_n=legon rise=2
let legs_on_ps = (t_gp_on - t_trk_rise)*1e12
let x = (t_gn_on - t_trk_rise)*1e12
let legs_on_ps = (legs_on_ps + x + abs(legs_on_ps - x))/2
echo "legs_on_ps = $&legs_on_ps"

* Split the legs' turn-on between the sampling clock and the bootstraps
meas tran t_phi_rise when v(phi_trk)=vhalf rise=2
let phi_delay_ps = (t_phi_rise - t_trk_rise)*1e12
let boot_on_ps = legs_on_ps - phi_delay_ps
echo "phi_delay_ps = $&phi_delay_ps"
echo "boot_on_ps = $&boot_on_ps"

* Take every MOSFET of the bootstraps and sampclk from the simulated netlist
* The source comes last, because the control file loads as a circuit of its own.
shell python3 $ROOT/benches/device_stress.py --netlist run.sp --cells bootstrap sampclk --out device_stress.cir
source device_stress.cir
.endc
.end

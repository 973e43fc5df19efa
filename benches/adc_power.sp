* adc_power: each block's share of the converter's power

.include ../cells/ennsar3b.sp
.include ../rtl/sar_ctrl_cosim.sp
.include $ROOT/build/power/ennsar3b_power.sp

.include adc_sources.sp
.include initial_state.sp

* Supply
vdd vdd 0 {vdd}

* Input sine as in the first quarter of adc_sine
.param fin={31/64*fclk} amplitude={0.4*10**(-0.5/20)}
.param phase={(0.0159155-fin*(tfirst+3*period))*360}
vsrcp srcp 0 sin(0.6 {amplitude} {fin} 0 0 {phase})
vsrcn srcn 0 sin(0.6 {-amplitude} {fin} 0 0 {phase})

* Converter with one meter on each block's supply and reference pins
* The copy of the top in build/power differs from cells/ennsar3b.sp only in these nets.
xadc vinp vinn refp refn clk rst_n code0 code1 code2 code3 code4 code5 valid vdd 0 vdd_xsampclk vdd_xbootp vdd_xbootn refp_xrefgen refn_xrefgen vdd_xdrv1 refp_xdrv1 refn_xdrv1 vdd_xdrv2 refp_xdrv2 refn_xdrv2 vdd_xdrv3 refp_xdrv3 refn_xdrv3 vdd_xdrv4 refp_xdrv4 refn_xdrv4 vdd_xdrv5 refp_xdrv5 refn_xdrv5 vdd_xdrv6 refp_xdrv6 refn_xdrv6 vdd_xdrv7 refp_xdrv7 refn_xdrv7 vdd_xslice1 vdd_xslice2 vdd_xslice3 vdd_xslice4 vdd_xslice5 vdd_xslice6 vdd_xslice7 vdd_xready vdd_xclkgen ennsar3b_power

ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
cvalid valid 0 5f

* Meters
vm_vdd_xsampclk vdd vdd_xsampclk 0
vm_vdd_xbootp vdd vdd_xbootp 0
vm_vdd_xbootn vdd vdd_xbootn 0
vm_refp_xrefgen refp refp_xrefgen 0
vm_refn_xrefgen refn refn_xrefgen 0
vm_vdd_xdrv1 vdd vdd_xdrv1 0
vm_refp_xdrv1 refp refp_xdrv1 0
vm_refn_xdrv1 refn refn_xdrv1 0
vm_vdd_xdrv2 vdd vdd_xdrv2 0
vm_refp_xdrv2 refp refp_xdrv2 0
vm_refn_xdrv2 refn refn_xdrv2 0
vm_vdd_xdrv3 vdd vdd_xdrv3 0
vm_refp_xdrv3 refp refp_xdrv3 0
vm_refn_xdrv3 refn refn_xdrv3 0
vm_vdd_xdrv4 vdd vdd_xdrv4 0
vm_refp_xdrv4 refp refp_xdrv4 0
vm_refn_xdrv4 refn refn_xdrv4 0
vm_vdd_xdrv5 vdd vdd_xdrv5 0
vm_refp_xdrv5 refp refp_xdrv5 0
vm_refn_xdrv5 refn refn_xdrv5 0
vm_vdd_xdrv6 vdd vdd_xdrv6 0
vm_refp_xdrv6 refp refp_xdrv6 0
vm_refn_xdrv6 refn refn_xdrv6 0
vm_vdd_xdrv7 vdd vdd_xdrv7 0
vm_refp_xdrv7 refp refp_xdrv7 0
vm_refn_xdrv7 refn refn_xdrv7 0
vm_vdd_xslice1 vdd vdd_xslice1 0
vm_vdd_xslice2 vdd vdd_xslice2 0
vm_vdd_xslice3 vdd vdd_xslice3 0
vm_vdd_xslice4 vdd vdd_xslice4 0
vm_vdd_xslice5 vdd vdd_xslice5 0
vm_vdd_xslice6 vdd vdd_xslice6 0
vm_vdd_xslice7 vdd vdd_xslice7 0
vm_vdd_xready vdd vdd_xready 0
vm_vdd_xclkgen vdd vdd_xclkgen 0

.tran 10p {tfirst + 19*period + 1.5n} 0 100p uic

.csparam tstart={tfirst + 3*period} tstop={tfirst + 19*period}

.control
set num_threads=1

* XSPICE would otherwise cut trtol to 1 and triple the time points
set xtrtol=7
save vdd refp refn i(vdd) i(vrefp) i(vrefn) i(vm_vdd_xsampclk) i(vm_vdd_xbootp) i(vm_vdd_xbootn) i(vm_refp_xrefgen) i(vm_refn_xrefgen) i(vm_vdd_xdrv1) i(vm_refp_xdrv1) i(vm_refn_xdrv1) i(vm_vdd_xdrv2) i(vm_refp_xdrv2) i(vm_refn_xdrv2) i(vm_vdd_xdrv3) i(vm_refp_xdrv3) i(vm_refn_xdrv3) i(vm_vdd_xdrv4) i(vm_refp_xdrv4) i(vm_refn_xdrv4) i(vm_vdd_xdrv5) i(vm_refp_xdrv5) i(vm_refn_xdrv5) i(vm_vdd_xdrv6) i(vm_refp_xdrv6) i(vm_refn_xdrv6) i(vm_vdd_xdrv7) i(vm_refp_xdrv7) i(vm_refn_xdrv7) i(vm_vdd_xslice1) i(vm_vdd_xslice2) i(vm_vdd_xslice3) i(vm_vdd_xslice4) i(vm_vdd_xslice5) i(vm_vdd_xslice6) i(vm_vdd_xslice7) i(vm_vdd_xready) i(vm_vdd_xclkgen)
run

* Average each block's power over the sixteen conversions
let p_sampclk = v(vdd)*i(vm_vdd_xsampclk)
meas tran e_sampclk integ p_sampclk from=$&tstart to=$&tstop
let sampclk_mw = 1e3*e_sampclk/(tstop - tstart)
echo "sampclk_mw = $&sampclk_mw"
let p_bootstrap = v(vdd)*i(vm_vdd_xbootp) + v(vdd)*i(vm_vdd_xbootn)
meas tran e_bootstrap integ p_bootstrap from=$&tstart to=$&tstop
let bootstrap_mw = 1e3*e_bootstrap/(tstop - tstart)
echo "bootstrap_mw = $&bootstrap_mw"
let p_refgen = v(refp)*i(vm_refp_xrefgen) + v(refn)*i(vm_refn_xrefgen)
meas tran e_refgen integ p_refgen from=$&tstart to=$&tstop
let refgen_mw = 1e3*e_refgen/(tstop - tstart)
echo "refgen_mw = $&refgen_mw"
let p_dac_driver = v(vdd)*i(vm_vdd_xdrv1) + v(refp)*i(vm_refp_xdrv1) + v(refn)*i(vm_refn_xdrv1) + v(vdd)*i(vm_vdd_xdrv2) + v(refp)*i(vm_refp_xdrv2) + v(refn)*i(vm_refn_xdrv2) + v(vdd)*i(vm_vdd_xdrv3) + v(refp)*i(vm_refp_xdrv3) + v(refn)*i(vm_refn_xdrv3) + v(vdd)*i(vm_vdd_xdrv4) + v(refp)*i(vm_refp_xdrv4) + v(refn)*i(vm_refn_xdrv4) + v(vdd)*i(vm_vdd_xdrv5) + v(refp)*i(vm_refp_xdrv5) + v(refn)*i(vm_refn_xdrv5) + v(vdd)*i(vm_vdd_xdrv6) + v(refp)*i(vm_refp_xdrv6) + v(refn)*i(vm_refn_xdrv6) + v(vdd)*i(vm_vdd_xdrv7) + v(refp)*i(vm_refp_xdrv7) + v(refn)*i(vm_refn_xdrv7)
meas tran e_dac_driver integ p_dac_driver from=$&tstart to=$&tstop
let dac_driver_mw = 1e3*e_dac_driver/(tstop - tstart)
echo "dac_driver_mw = $&dac_driver_mw"
let p_slice = v(vdd)*i(vm_vdd_xslice1) + v(vdd)*i(vm_vdd_xslice2) + v(vdd)*i(vm_vdd_xslice3) + v(vdd)*i(vm_vdd_xslice4) + v(vdd)*i(vm_vdd_xslice5) + v(vdd)*i(vm_vdd_xslice6) + v(vdd)*i(vm_vdd_xslice7)
meas tran e_slice integ p_slice from=$&tstart to=$&tstop
let slice_mw = 1e3*e_slice/(tstop - tstart)
echo "slice_mw = $&slice_mw"
let p_ready = v(vdd)*i(vm_vdd_xready)
meas tran e_ready integ p_ready from=$&tstart to=$&tstop
let ready_mw = 1e3*e_ready/(tstop - tstart)
echo "ready_mw = $&ready_mw"
let p_clkgen = v(vdd)*i(vm_vdd_xclkgen)
meas tran e_clkgen integ p_clkgen from=$&tstart to=$&tstop
let clkgen_mw = 1e3*e_clkgen/(tstop - tstart)
echo "clkgen_mw = $&clkgen_mw"
let p_total = -(v(vdd)*i(vdd) + v(refp)*i(vrefp) + v(refn)*i(vrefn))
meas tran e_total integ p_total from=$&tstart to=$&tstop
let total_mw = 1e3*e_total/(tstop - tstart)
echo "total_mw = $&total_mw"
.endc
.end

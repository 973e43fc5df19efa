* adc_ripple: mid-code input through one period of supply ripple

.include adc_fixture.sp

* Input held at the middle of code 32
.param lsb=0.025
vsrcp srcp 0 {0.6 + lsb/4}
vsrcn srcn 0 {0.6 - lsb/4}

* Supply with 30 mVpp, 10 MHz square ripple
* Two quiet conversions (edges 2 and 3) come first. The ripple starts 1 ns after edge 4,
* inside a conversion, so its second step falls in track.
.param tripple={tfirst + 4*period + 1n} ripple=15m
vdd vdd 0 pwl(0 {vdd} {tripple} {vdd} {tripple+1n} {vdd+ripple} {tripple+50n} {vdd+ripple} {tripple+51n} {vdd-ripple}
+ {tripple+100n} {vdd-ripple} {tripple+101n} {vdd})

.tran 10p {tfirst + 19*period + 1.5n} 0 100p uic

.control
set num_threads=1

* XSPICE would otherwise cut trtol to 1 and triple the time points
set xtrtol=7
run
linearize
set filetype=binary
write adc_ripple.raw
.endc
.end

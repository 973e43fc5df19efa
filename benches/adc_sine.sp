* adc_sine: 16 samples of a -0.5 dBFS sine at 31/64 of the clock

.include adc_fixture.sp

* Supply
vdd vdd 0 {vdd}

* Input sine
* Edge 2 + j of this run takes sample 16 quarter + j of the 64-sample record, so the phase
* is set for that edge. The 0.1 rad (0.0159 cycle) offset keeps samples off the code thresholds.
.param quarter=0
.param fin={31/64*fclk} amplitude={0.4*10**(-0.5/20)}
.param phase={(0.0159155+31*16*quarter/64-fin*(tfirst+2*period))*360}
vsrcp srcp 0 sin(0.6 {amplitude} {fin} 0 0 {phase})
vsrcn srcn 0 sin(0.6 {-amplitude} {fin} 0 0 {phase})

.tran 10p {tfirst + 18*period + 1.5n} 0 100p uic

.control
set num_threads=1

* XSPICE would otherwise cut trtol to 1 and triple the time points
set xtrtol=7
run
linearize
set filetype=binary
write adc_sine.raw
.endc
.end

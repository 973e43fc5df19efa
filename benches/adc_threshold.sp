* adc_threshold: inputs on a coarse and on a fine threshold

.include adc_fixture.sp

* Supply
vdd vdd 0 {vdd}

* Inputs on thresholds
* 0 V sits on the cycle-1 threshold of DAC 4, so that comparator can only be forced by tmo1.
* 3 LSB gives a coarse word of four ones and sits on the cycle-2 threshold of DAC 3, which the
* track edge forces. Either code is within 1 LSB of the ideal quantizer. Each step moves 0.3 ns
* after a falling edge, in track.
.param lsb=0.025 tstep={tfirst + 2.5*period + 0.3n}
vstep step 0 pwl(0 0 {tstep+1*period} 0 {tstep+1*period+100p} {1.5*lsb})
esrcp srcp cm step 0 1
esrcn srcn cm step 0 -1
vcm_in cm 0 0.6

.tran 10p {tfirst + 6*period + 1.5n} 0 100p uic

.control
set num_threads=1

* XSPICE would otherwise cut trtol to 1 and triple the time points
set xtrtol=7
run
linearize
set filetype=binary
write adc_threshold.raw
.endc
.end

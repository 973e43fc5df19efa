* adc_skew: cycle 2 with c2 ahead of its bits

.include adc_fixture.sp

* Supply
vdd vdd 0 {vdd}

* c2 at its shortest
* c2 leaves the logic 20 ps after its register event while the bits take tseq, so the
* comparator clock generator's replica alone must cover the settling of the cycle-2 bits.
.param c2_lead={tseq - 37e-12}

* Codes at their middles
* The largest cycle-2 steps come with an all-zero coarse word in DAC 7 (code 7) and an
* all-one word in DAC 1 (code 56); codes 0, 63, 31 and 32 follow. Each step moves 0.3 ns
* after a falling edge, in track, and the step source holds half the differential input.
.param lsb=0.025 tstep={tfirst + 2.5*period + 0.3n}
vstep step 0 pwl(0 -0.306250
+ {tstep+0*period} -0.306250 {tstep+0*period+100p} 0.306250
+ {tstep+1*period} 0.306250 {tstep+1*period+100p} -0.393750
+ {tstep+2*period} -0.393750 {tstep+2*period+100p} 0.393750
+ {tstep+3*period} 0.393750 {tstep+3*period+100p} -0.006250
+ {tstep+4*period} -0.006250 {tstep+4*period+100p} 0.006250)
esrcp srcp cm step 0 1
esrcn srcn cm step 0 -1
vcm_in cm 0 0.6

.tran 10p {tfirst + 8*period + 1.5n} 0 100p uic

.control
set num_threads=1

* XSPICE would otherwise cut trtol to 1 and triple the time points
set xtrtol=7
run
linearize
set filetype=binary
write adc_skew.raw
.endc
.end

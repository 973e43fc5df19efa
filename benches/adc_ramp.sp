* adc_ramp: mid-code staircase over one quarter of full scale

.include adc_fixture.sp

* Supply
vdd vdd 0 {vdd}

* Staircase
* Step j holds code max(16 quarter - 1 + j, 0) at its middle for edge 2 + j. Each step
* moves 0.3 ns after a falling edge, in track, with a 100 ps edge. The step source holds
* half the differential input.
.param quarter=0 lsb=0.025 tstep={tfirst + 2.5*period + 0.3n}
.param first_code={16*quarter - 1}
.param v0={(max(first_code + 0, 0) - 31.5)*lsb/2} v1={(max(first_code + 1, 0) - 31.5)*lsb/2} v2={(max(first_code + 2, 0) - 31.5)*lsb/2} v3={(max(first_code + 3, 0) - 31.5)*lsb/2}
.param v4={(max(first_code + 4, 0) - 31.5)*lsb/2} v5={(max(first_code + 5, 0) - 31.5)*lsb/2} v6={(max(first_code + 6, 0) - 31.5)*lsb/2} v7={(max(first_code + 7, 0) - 31.5)*lsb/2}
.param v8={(max(first_code + 8, 0) - 31.5)*lsb/2} v9={(max(first_code + 9, 0) - 31.5)*lsb/2} v10={(max(first_code + 10, 0) - 31.5)*lsb/2} v11={(max(first_code + 11, 0) - 31.5)*lsb/2}
.param v12={(max(first_code + 12, 0) - 31.5)*lsb/2} v13={(max(first_code + 13, 0) - 31.5)*lsb/2} v14={(max(first_code + 14, 0) - 31.5)*lsb/2} v15={(max(first_code + 15, 0) - 31.5)*lsb/2}
.param v16={(max(first_code + 16, 0) - 31.5)*lsb/2}
vstep step 0 pwl(0 {v0}
+ {tstep+0*period} {v0} {tstep+0*period+100p} {v1}
+ {tstep+1*period} {v1} {tstep+1*period+100p} {v2}
+ {tstep+2*period} {v2} {tstep+2*period+100p} {v3}
+ {tstep+3*period} {v3} {tstep+3*period+100p} {v4}
+ {tstep+4*period} {v4} {tstep+4*period+100p} {v5}
+ {tstep+5*period} {v5} {tstep+5*period+100p} {v6}
+ {tstep+6*period} {v6} {tstep+6*period+100p} {v7}
+ {tstep+7*period} {v7} {tstep+7*period+100p} {v8}
+ {tstep+8*period} {v8} {tstep+8*period+100p} {v9}
+ {tstep+9*period} {v9} {tstep+9*period+100p} {v10}
+ {tstep+10*period} {v10} {tstep+10*period+100p} {v11}
+ {tstep+11*period} {v11} {tstep+11*period+100p} {v12}
+ {tstep+12*period} {v12} {tstep+12*period+100p} {v13}
+ {tstep+13*period} {v13} {tstep+13*period+100p} {v14}
+ {tstep+14*period} {v14} {tstep+14*period+100p} {v15}
+ {tstep+15*period} {v15} {tstep+15*period+100p} {v16})
esrcp srcp cm step 0 1
esrcn srcn cm step 0 -1
vcm_in cm 0 0.6

.tran 10p {tfirst + 19*period + 1.5n} 0 100p uic

.control
set num_threads=1

* XSPICE would otherwise cut trtol to 1 and triple the time points
set xtrtol=7
run
linearize
set filetype=binary
write adc_ramp.raw
.endc
.end

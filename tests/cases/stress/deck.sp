* Stress test deck
.include cells.sp

vdd vdd 0 1.2
xtop sig boosted vdd 0 wrap
xside sig vdd 0 other
xdirect sig direct vdd 0 boost

.control
* Instance-like lines in a control section are not part of the netlist
xfake a b c d sg13_lv_nmos
.endc
.end

* MOSFET with three nodes
.subckt boost in gate vdd vss
xpass in gate sg13_lv_nmos w=2u l=0.13u
.ends
xone a b vdd 0 boost
.end

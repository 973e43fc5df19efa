* Cell with a device that is neither a MOSFET nor a kit passive
.subckt boost in gate vdd vss
xpass in gate out vss sg13_lv_nmos w=2u l=0.13u
xdiode out vss dantenna w=1u
.ends
xone a b vdd 0 boost
.end

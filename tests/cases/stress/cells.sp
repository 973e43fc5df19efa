* Cells of the stress tests

* Boosted stage: two MOSFETs, one kit passive and a native MOSFET line
.subckt boost in gate vdd vss
xpass in gate out vss sg13_lv_nmos w=2u
+ l=0.13u
xpull gate inner vdd vdd sg13_lv_pmos w=1u l=0.13u   ; inner node is local
xres inner vss rppd w=0.5u l=2u
mnative out inner vss vss nmodel w=1u l=0.13u
.ends

* Wrapper around one boosted stage
.subckt wrap a b vdd vss
xstage a b vdd vss boost
.ends

* Cell that is not measured
.subckt other a vdd vss
xinv y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends

* Two stand-in devices with known terminal voltages

* Stand-ins for the kit's MOSFETs, so the deck runs without the kit
.subckt sg13_lv_nmos d g s b w=1u l=0.13u
rds d s 1meg
rgb g b 1meg
.ends
.subckt sg13_lv_pmos d g s b w=1u l=0.13u
rds d s 1meg
rgb g b 1meg
.ends

.subckt pair d1 g1 s1 d2 g2 s2 vss
xfirst d1 g1 s1 vss sg13_lv_nmos w=1u l=0.13u
xsecond d2 g2 s2 vss sg13_lv_pmos w=1u l=0.13u
.ends

* First device: gate 1.9 V above its source for a moment
vd1 d1 0 1.2
vg1 g1 0 pwl(0 0 1n 0 2n {gate_peak} 3n 0)
vs1 s1 0 0
* Second device: drain 1.7 V above its source for a moment
vd2 d2 0 pwl(0 0 4n 0 5n {drain_peak} 6n 0)
vg2 g2 0 0.6
vs2 s2 0 0
xdut d1 g1 s1 d2 g2 s2 0 pair

.control
tran 10p 8n
shell $PYTHON $SCRIPT --netlist pairs.sp --cells pair --out stress.cir
source stress.cir
.endc
.end

* DAC bottom-plate drivers

.subckt dac_driver b0 b1 b2 b3 b4 b5 b6 bu en_drv gp gn vinp vinn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bpu bpz bn0 bn1 bn2 bn3 bn4 bn5 bn6 bnu bnz refp refn vdd vss units=1

* Enable buffer
xenbp enb en_drv vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2
xenbn enb en_drv vss vss sg13_lv_nmos w=10u l=0.13u
xenp en enb vdd vdd sg13_lv_pmos w=16u l=0.13u
xenn en enb vss vss sg13_lv_nmos w=8u l=0.13u

* Reference rails
* Every plate of a side that goes to one reference shares one enable device, so each plate
* needs a single data device and the enable width is set by the charge of the whole side.
* The plates held at zero are the rails to refn (P side) and refp (N side) themselves.
* Sized near the total width of the data devices behind them, because no side sends all of
* its charge through one rail at once in cycle 1.
xrailpp railp enb refp vdd sg13_lv_pmos w=40u l=0.13u ng=8
xrailpn bpz en refn vss sg13_lv_nmos w=24u l=0.13u ng=8
xrailnp bnz enb refp vdd sg13_lv_pmos w=40u l=0.13u ng=8
xrailnn railn en refn vss sg13_lv_nmos w=24u l=0.13u ng=8

* Groups G1 to G7
xg1 b0 gp gn vinp vinn bp0 bn0 railp bpz bnz railn vdd vss dac_driver_group n=8
xg2 b1 gp gn vinp vinn bp1 bn1 railp bpz bnz railn vdd vss dac_driver_group n=8
xg3 b2 gp gn vinp vinn bp2 bn2 railp bpz bnz railn vdd vss dac_driver_group n=8
xg4 b3 gp gn vinp vinn bp3 bn3 railp bpz bnz railn vdd vss dac_driver_group n=8
xg5 b4 gp gn vinp vinn bp4 bn4 railp bpz bnz railn vdd vss dac_driver_group n=8
xg6 b5 gp gn vinp vinn bp5 bn5 railp bpz bnz railn vdd vss dac_driver_group n=8
xg7 b6 gp gn vinp vinn bp6 bn6 railp bpz bnz railn vdd vss dac_driver_group n=8

* Units that switch in cycle 2
* U1 to U(units) always carry the same bit, so one group scaled by their count serves them.
xu bu gp gn vinp vinn bpu bnu railp bpz bnz railn vdd vss dac_driver_group n={units}

* Legs of the units held at zero
xzlegp vinp gp bpz vss sg13_lv_nmos w={(8-units)*0.25e-6} l=0.13u
xzlegn vinn gn bnz vss sg13_lv_nmos w={(8-units)*0.25e-6} l=0.13u

* Estimated wire loads
cwen en vss 20f   ; enable lines to the rail devices
cwenb enb vss 20f
cwrailp railp vss 15f   ; rails along nine groups
cwrailn railn vss 15f
cwbpz bpz vss 15f
cwbnz bnz vss 15f
.ends

* Group of n units
* One inverter per plate between the rails, sized with n so that every bottom plate keeps
* the same time constant. In track the device on for the preset bit joins its plate to a
* floating rail, so its channel, its junctions and the rail all load the input. The devices
* are therefore kept small, which also cuts the charge the references must deliver, and the
* plates settle sooner than with 2.0 and 1.2 um a unit. The output devices are drawn as two
* fingers around a shared drain.
.subckt dac_driver_group bit gp gn vinp vinn bp bn railp bpz bnz railn vdd vss n=8

* Bit inverter
xbitp bitb bit vdd vdd sg13_lv_pmos w={n*0.45e-6} l=0.13u
xbitn bitb bit vss vss sg13_lv_nmos w={n*0.25e-6} l=0.13u

* Input legs
xlegp vinp gp bp vss sg13_lv_nmos w={n*0.25e-6} l=0.13u
xlegn vinn gn bn vss sg13_lv_nmos w={n*0.25e-6} l=0.13u

* P plate, refp on a 1
xpp bp bitb railp vdd sg13_lv_pmos w={n*0.8e-6} l=0.13u ng=2
xpn bp bitb bpz vss sg13_lv_nmos w={n*0.4e-6} l=0.13u ng=2

* N plate, refn on a 1
xnp bn bit bnz vdd sg13_lv_pmos w={n*0.8e-6} l=0.13u ng=2
xnn bn bit railn vss sg13_lv_nmos w={n*0.4e-6} l=0.13u ng=2
.ends

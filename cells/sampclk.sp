* Sampling clock generator

.subckt sampclk clk vcm phi_top phi_trk en_drv held tmo1 vdd vss

* Buffer the clock
xclkbp clkb clk vdd vdd sg13_lv_pmos w=6u l=0.13u
xclkbn clkb clk vss vss sg13_lv_nmos w=6u l=0.13u
xclkdp clkd clkb vdd vdd sg13_lv_pmos w=2u l=0.13u
xclkdn clkd clkb vss vss sg13_lv_nmos w=1u l=0.13u

* Aperture replica
* The top plates open when this node falls through the detector threshold. The rppd and
* cap_cmim follow the resistor and capacitor corners of the input time constant, and the
* gates around them, which set most of the delay, follow the legs and top switches.
xrrep clkb rep vss rppd w=0.5u l=5u
xcrep rep vss cap_cmim w=5.1u l=5.1u   ; 40 fF, set on the whole converter at tt
xdet1p det1 rep vdd vdd sg13_lv_pmos w=2u l=0.13u
xdet1n det1 rep vss vss sg13_lv_nmos w=1u l=0.13u
xdet2p det2 det1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xdet2n det2 det1 vss vss sg13_lv_nmos w=2u l=0.13u
xapp ap det2 vdd vdd sg13_lv_pmos w=16u l=0.13u
xapn ap det2 vss vss sg13_lv_nmos w=8u l=0.13u

* Pull phi_top down at the aperture
xtopcasc phi_top vdd topmid vss sg13_lv_nmos w=24u l=0.13u
xtopoff topmid ap vss vss sg13_lv_nmos w=24u l=0.13u
xtophold topmid ap vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; holds the cascode source at vdd in track

* Track phase after the aperture
xtrkp trk ap vdd vdd sg13_lv_pmos w=2u l=0.13u
xtrkn trk ap vss vss sg13_lv_nmos w=1u l=0.13u
xtrkbp trkb trk vdd vdd sg13_lv_pmos w=3u l=0.13u
xtrkbn trkb trk vss vss sg13_lv_nmos w=1.5u l=0.13u

* Top-switch booster
* The capacitor is charged from vdd and not from vcm, because the vcm divider cannot supply
* the gate charge of fourteen switches, so the vcm port is not used inside. With 0.94 pF
* against about 0.37 pF of load, phi_top sits near 1.5 vdd in track.
* The capacitor bottom rises late and slowly so that phi_top follows the capacitor top
* within a threshold and the pass gate stays low. ap pulls it down directly, so the
* capacitor helps the aperture edge and the pass gate never sees a boosted drain against
* a grounded gate.
xdly1p dly1 trkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdly1n dly1 trkb vss vss sg13_lv_nmos w=0.3u l=0.13u
xdly2p dly2 dly1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdly2n dly2 dly1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xcbp cboost dly2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xcbn cboost dly2 vss vss sg13_lv_nmos w=8u l=0.13u   ; holds the capacitor bottom at vss while phi_top shares its charge
xcbfast cboost ap vss vss sg13_lv_nmos w=4u l=0.13u
xcbst ctop cboost cap_cmim w=25u l=25u
xbcharge vdd phi_top ctop ctop sg13_lv_pmos w=2u l=0.13u
xbgateup ctop phi_top bgate ctop sg13_lv_pmos w=0.3u l=0.5u
xbpass ctop bgate phi_top ctop sg13_lv_pmos w=16u l=0.13u
xbgatecasc bgate vdd bgatelow vss sg13_lv_nmos w=3u l=0.13u   ; bgate follows the boosted top at hold entry
xbgatedn bgatelow trk cboost vss sg13_lv_nmos w=3u l=0.13u
xbgatehold bgate phi_top cboost vss sg13_lv_nmos w=1.5u l=0.13u

* Legs follow the top switches
xphip phi_trk trkb vdd vdd sg13_lv_pmos w=2u l=0.13u
xphin phi_trk trkb vss vss sg13_lv_nmos w=1u l=0.13u

* Enable the drivers once the top plates are open
* The drivers follow trk, not phi_trk. The sample sits on the floating top plates from the
* aperture on, so the bottom plates may move while the legs are still turning off.
xennora ennorx clkb vdd vdd sg13_lv_pmos w=6u l=0.13u
xennorb ennor trk ennorx vdd sg13_lv_pmos w=6u l=0.13u
xennorc ennor clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xennord ennor trk vss vss sg13_lv_nmos w=0.5u l=0.13u
xenxp enx ennor vdd vdd sg13_lv_pmos w=6u l=0.13u
xenxn enx ennor vss vss sg13_lv_nmos w=3u l=0.13u
xendp en_drv enx vdd vdd sg13_lv_pmos w=24u l=0.13u
xendn en_drv enx vss vss sg13_lv_nmos w=12u l=0.13u

* Held after the drivers
xhnanda heldb clkd vdd vdd sg13_lv_pmos w=1u l=0.13u
xhnandb heldb en_drv vdd vdd sg13_lv_pmos w=1u l=0.13u
xhnandc heldb clkd heldx vss sg13_lv_nmos w=1u l=0.13u
xhnandd heldx en_drv vss vss sg13_lv_nmos w=1u l=0.13u
xheldp held heldb vdd vdd sg13_lv_pmos w=4u l=0.13u
xheldn held heldb vss vss sg13_lv_nmos w=2u l=0.13u

* Cycle-1 timeout
* About 6 kohm into 200 fF gives 1.6 ns at ss_hot. The NMOS empties the ramp at the
* falling edge, because the resistor alone would not reset it within track.
xrtmo held tramp vss rppd w=0.5u l=11u
xctmo tramp vss cap_cmim w=11.5u l=11.5u   ; 200 fF
xtreset tramp heldb vss vss sg13_lv_nmos w=1u l=0.13u
xtdetp tdet tramp vdd vdd sg13_lv_pmos w=1u l=0.13u
xtdetn tdet tramp vss vss sg13_lv_nmos w=0.5u l=0.13u
xtnora tnorx heldb vdd vdd sg13_lv_pmos w=2u l=0.13u
xtnorb tmo1 tdet tnorx vdd sg13_lv_pmos w=2u l=0.13u
xtnorc tmo1 heldb vss vss sg13_lv_nmos w=0.5u l=0.13u
xtnord tmo1 tdet vss vss sg13_lv_nmos w=0.5u l=0.13u

* Estimated wire loads
cwtop phi_top vss 60f   ; phi_top spine to fourteen top switches
cwtrk phi_trk vss 15f
cwen en_drv vss 30f   ; enable line to seven drivers
.ends

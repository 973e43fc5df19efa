* Sampling clock generator

.subckt sampclk clk vcm phi_top phi_trk en_drv held tmo1 trk vdd vss

* Buffer the clock
xclkbp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xclkbn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u
xclkdp clkd clkb vdd vdd sg13_lv_pmos w=1u l=0.13u
xclkdn clkd clkb vss vss sg13_lv_nmos w=0.5u l=0.13u

* Aperture replica
* The pin itself charges the replica, so that no clock buffer sits in the aperture path.
* The rppd and cap_cmim carry the corners of the input's time constant, which is mostly the
* source resistance times cap_cmim. The first detector stage is skewed to trip near 0.35 vdd,
* where the ramp is still steep, because a balanced inverter trips late on the flat top of
* the exponential and its delay then follows the corner of the gates and not tau.
xrrep clk rep vss rppd w=0.5u l=14u
xcrep rep vss cap_cmim w=5.1u l=5.1u   ; 40 fF, with the rppd length set for zero aperture error at tt
xdet1p det1 rep vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdet1n det1 rep vss vss sg13_lv_nmos w=3u l=0.13u
xdet2p det2 det1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xdet2n det2 det1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xdet3p det3 det2 vdd vdd sg13_lv_pmos w=8u l=0.13u
xdet3n det3 det2 vss vss sg13_lv_nmos w=4u l=0.13u
xapp ap det3 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=2
xapn ap det3 vss vss sg13_lv_nmos w=12u l=0.13u

* Pull phi_top down at the aperture
* The keeper holds phi_top low after ap has fallen with the clock, until the track edge.
xtopcasc phi_top vdd topmid vss sg13_lv_nmos w=32u l=0.13u
xtopoff topmid ap vss vss sg13_lv_nmos w=32u l=0.13u
xtopkeep topmid trkb vss vss sg13_lv_nmos w=1u l=0.13u
xtophold topmid trkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; holds the cascode source at vdd in track

* Track edge delay
* rppd into cap_cmim sets t_d, so that it follows the passives and not the gates. The NMOS
* empties the capacitor while the clock is high, because the resistor alone is too slow.
xrtd clkb tdly vss rppd w=0.5u l=42u
xctd tdly vss cap_cmim w=5.8u l=5.8u   ; 50 fF
xtdreset tdly clkd vss vss sg13_lv_nmos w=1u l=0.13u
xtddetp tdset tdly vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xtddetn tdset tdly vss vss sg13_lv_nmos w=3u l=0.13u   ; trips low on the ramp, as the aperture detector
xtdinvp tdon tdset vdd vdd sg13_lv_pmos w=1u l=0.13u
xtdinvn tdon tdset vss vss sg13_lv_nmos w=0.5u l=0.13u

* Track latch, set at the track edge and reset by the aperture
xlra trkx ap vdd vdd sg13_lv_pmos w=6u l=0.13u
xlrb trklat trkq trkx vdd sg13_lv_pmos w=6u l=0.13u
xlrc trklat ap vss vss sg13_lv_nmos w=3u l=0.13u
xlrd trklat trkq vss vss sg13_lv_nmos w=0.5u l=0.13u
xlsa trky tdon vdd vdd sg13_lv_pmos w=2u l=0.13u
xlsb trkq trklat trky vdd sg13_lv_pmos w=2u l=0.13u
xlsc trkq tdon vss vss sg13_lv_nmos w=2u l=0.13u
xlsd trkq trklat vss vss sg13_lv_nmos w=1u l=0.13u   ; holds trkq while the aperture drops trklat, which kicks it below ground
xtrkbp trkb trklat vdd vdd sg13_lv_pmos w=10u l=0.13u
xtrkbn trkb trklat vss vss sg13_lv_nmos w=5u l=0.13u
xtrkp trk trkb vdd vdd sg13_lv_pmos w=6u l=0.13u
xtrkn trk trkb vss vss sg13_lv_nmos w=3u l=0.13u

* Top-switch booster
* The capacitor is charged from vdd and not from vcm, because the vcm divider cannot supply
* the gate charge of fourteen switches, so the vcm port is not used inside. With 0.94 pF
* against about 0.37 pF of load, phi_top sits near 1.5 vdd in track.
* The capacitor bottom rises late and slowly so that phi_top follows the capacitor top
* within a threshold and the pass gate stays low. ap pulls it down directly, so the
* capacitor helps the aperture edge and the pass gate never sees a boosted drain against
* a grounded gate.
* That pull kicks dly2 below ground through xcbn's gate, so dly2 has a second pull-down
* that acts only from ap to the fall of trk. Widening xdly2n or loading dly2 instead
* moves cboost's rise at track entry.
xdly1p dly1 trkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xdly1n dly1 trkb vss vss sg13_lv_nmos w=0.3u l=0.13u
xdly2p dly2 dly1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xdly2n dly2 dly1 vss vss sg13_lv_nmos w=1.2u l=0.13u
xdly2a dly2 ap dly2k vss sg13_lv_nmos w=1.5u l=0.13u
xdly2t dly2k trk vss vss sg13_lv_nmos w=1.5u l=0.13u
xcbp cboost dly2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xcbn cboost dly2 vss vss sg13_lv_nmos w=40u l=0.13u   ; holds the capacitor bottom near vss while phi_top draws its charge
xcbfast cboost ap vss vss sg13_lv_nmos w=16u l=0.13u
xcbst ctop cboost cap_cmim w=25u l=25u
xbcharge vdd phi_top ctop ctop sg13_lv_pmos w=2u l=0.13u
xbgateup ctop phi_top bgate ctop sg13_lv_pmos w=0.3u l=0.5u
xbpass ctop bgate phi_top ctop sg13_lv_pmos w=16u l=0.13u
xbgatecasc bgate vdd bgatelow vss sg13_lv_nmos w=2u l=0.13u   ; bgate follows the boosted top at hold entry
xbgatedn bgatelow trk cboost vss sg13_lv_nmos w=2u l=0.13u
xbgatehold bgate phi_top cboost vss sg13_lv_nmos w=1.5u l=0.13u

* Legs on once the drivers are off
xphia phix trkb vdd vdd sg13_lv_pmos w=16u l=0.13u
xphib phi_trk en_drv phix vdd sg13_lv_pmos w=16u l=0.13u
xphic phi_trk trkb vss vss sg13_lv_nmos w=8u l=0.13u
xphid phi_trk en_drv vss vss sg13_lv_nmos w=2u l=0.13u

* Enable the drivers after the legs' clock
* en_drv follows trkb one stage behind phi_trk and does not wait for the legs' gates, which
* the bootstrap pulls down over another 100 to 200 ps. The overlap costs some reference
* charge, and waiting for it would add three gate delays to every conversion.
xenxp enx trkb vdd vdd sg13_lv_pmos w=16u l=0.13u
xenxn enx trkb vss vss sg13_lv_nmos w=8u l=0.13u
xendp en_drv enx vdd vdd sg13_lv_pmos w=56u l=0.13u ng=4
xendn en_drv enx vss vss sg13_lv_nmos w=28u l=0.13u

* Settling replica
* Two series NMOS of a one-unit driver path discharge 33 fF, so that held moves with the
* drivers' corner. The replica slows more than the plates toward ss, so the capacitor is set
* on dac_settle to bring held within about 40 ps of the last plate's settling to LSB/8 at tt
* and ff_cold.
xsrpre settle en_drv vdd vdd sg13_lv_pmos w=1u l=0.13u
xsrdata settle vdd srmid vss sg13_lv_nmos w=0.75u l=0.13u
xsren srmid en_drv vss vss sg13_lv_nmos w=0.75u l=0.13u
xcsettle settle vss cap_cmim w=4.7u l=4.7u   ; 33 fF
xsdetp settleb settle vdd vdd sg13_lv_pmos w=1u l=0.13u
xsdetn settleb settle vss vss sg13_lv_nmos w=0.5u l=0.13u

* Held after the plates settle
xhnanda heldb settleb vdd vdd sg13_lv_pmos w=1u l=0.13u
xhnandb heldb trkb vdd vdd sg13_lv_pmos w=1u l=0.13u
xhnandc heldb settleb heldx vss sg13_lv_nmos w=1u l=0.13u
xhnandd heldx trkb vss vss sg13_lv_nmos w=1u l=0.13u
xheldp held heldb vdd vdd sg13_lv_pmos w=4u l=0.13u
xheldn held heldb vss vss sg13_lv_nmos w=2u l=0.13u

* Cycle-1 timeout
* About 24 kohm into 50 fF gives 1.6 ns at ss_hot. The NMOS empties the ramp when held
* falls at the track edge, because the resistor alone would not reset it within track.
xrtmo held tramp vss rppd w=0.5u l=44u
xctmo tramp vss cap_cmim w=5.8u l=5.8u   ; 50 fF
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
cwtrkout trk vss 10f   ; track edge to the logic
.ends

* DAC bottom-plate drivers

.subckt dac_driver b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 en_drv gp gn vinp vinn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bp10 bp11 bp12 bp13 bp14 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bn10 bn11 bn12 bn13 bn14 refp refn vdd vss

* Enable buffer
* Both enables drive thirty clocked inverters, so each gets its own full-size stage.
xenbp enb en_drv vdd vdd sg13_lv_pmos w=24u l=0.13u
xenbn enb en_drv vss vss sg13_lv_nmos w=12u l=0.13u
xenp en enb vdd vdd sg13_lv_pmos w=24u l=0.13u
xenn en enb vss vss sg13_lv_nmos w=12u l=0.13u

* Groups G1 to G7
xg1 b0 en enb gp gn vinp vinn bp0 bn0 refp refn vdd vss dac_driver_octet
xg2 b1 en enb gp gn vinp vinn bp1 bn1 refp refn vdd vss dac_driver_octet
xg3 b2 en enb gp gn vinp vinn bp2 bn2 refp refn vdd vss dac_driver_octet
xg4 b3 en enb gp gn vinp vinn bp3 bn3 refp refn vdd vss dac_driver_octet
xg5 b4 en enb gp gn vinp vinn bp4 bn4 refp refn vdd vss dac_driver_octet
xg6 b5 en enb gp gn vinp vinn bp5 bn5 refp refn vdd vss dac_driver_octet
xg7 b6 en enb gp gn vinp vinn bp6 bn6 refp refn vdd vss dac_driver_octet

* Units U1 to U8
xu1 b7 en enb gp gn vinp vinn bp7 bn7 refp refn vdd vss dac_driver_unit
xu2 b8 en enb gp gn vinp vinn bp8 bn8 refp refn vdd vss dac_driver_unit
xu3 b9 en enb gp gn vinp vinn bp9 bn9 refp refn vdd vss dac_driver_unit
xu4 b10 en enb gp gn vinp vinn bp10 bn10 refp refn vdd vss dac_driver_unit
xu5 b11 en enb gp gn vinp vinn bp11 bn11 refp refn vdd vss dac_driver_unit
xu6 b12 en enb gp gn vinp vinn bp12 bn12 refp refn vdd vss dac_driver_unit
xu7 b13 en enb gp gn vinp vinn bp13 bn13 refp refn vdd vss dac_driver_unit
xu8 b14 en enb gp gn vinp vinn bp14 bn14 refp refn vdd vss dac_driver_unit

* Estimated wire loads
cwen en vss 20f   ; enable lines along fifteen groups
cwenb enb vss 20f
.ends

* Group of eight units
* Stacked clocked inverters of about 300 ohm. The output devices are drawn as two fingers
* around a shared drain, because their junctions load the input during track.
.subckt dac_driver_octet bit en enb gp gn vinp vinn bp bn refp refn vdd vss

* Bit inverter
xbitp bitb bit vdd vdd sg13_lv_pmos w=4u l=0.13u
xbitn bitb bit vss vss sg13_lv_nmos w=2u l=0.13u

* Input legs
xlegp vinp gp bp vss sg13_lv_nmos w=2u l=0.13u
xlegn vinn gn bn vss sg13_lv_nmos w=2u l=0.13u

* P plate, refp on a 1
xpdp bp bitb pps vdd sg13_lv_pmos w=10u l=0.13u ng=2
xpep pps enb refp vdd sg13_lv_pmos w=10u l=0.13u
xpdn bp bitb pns vss sg13_lv_nmos w=6u l=0.13u ng=2
xpen pns en refn vss sg13_lv_nmos w=6u l=0.13u

* N plate, refn on a 1
xndp bn bit nps vdd sg13_lv_pmos w=10u l=0.13u ng=2
xnep nps enb refp vdd sg13_lv_pmos w=10u l=0.13u
xndn bn bit nns vss sg13_lv_nmos w=6u l=0.13u ng=2
xnen nns en refn vss sg13_lv_nmos w=6u l=0.13u
.ends

* Single unit
* One eighth of the group keeps every bottom plate on the same time constant.
.subckt dac_driver_unit bit en enb gp gn vinp vinn bp bn refp refn vdd vss

* Bit inverter
xbitp bitb bit vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xbitn bitb bit vss vss sg13_lv_nmos w=0.3u l=0.13u

* Input legs
xlegp vinp gp bp vss sg13_lv_nmos w=0.25u l=0.13u
xlegn vinn gn bn vss sg13_lv_nmos w=0.25u l=0.13u

* P plate, refp on a 1
xpdp bp bitb pps vdd sg13_lv_pmos w=1.25u l=0.13u
xpep pps enb refp vdd sg13_lv_pmos w=1.25u l=0.13u
xpdn bp bitb pns vss sg13_lv_nmos w=0.75u l=0.13u
xpen pns en refn vss sg13_lv_nmos w=0.75u l=0.13u

* N plate, refn on a 1
xndp bn bit nps vdd sg13_lv_pmos w=1.25u l=0.13u
xnep nps enb refp vdd sg13_lv_pmos w=1.25u l=0.13u
xndn bn bit nns vss sg13_lv_nmos w=0.75u l=0.13u
xnen nns en refn vss sg13_lv_nmos w=0.75u l=0.13u
.ends

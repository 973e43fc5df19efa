* Reference common-mode divider

.subckt refgen refp refn vcm vss

* Divider
* 46 kohm across 0.8 V keeps it under 20 uA. The taps set vcm near 0.8 V, where the
* comparator pair still has overdrive at ss_cold, and the top plates stay within 0.2 to
* 1.4 V over the whole input range.
xrtop refp vcm vss rppd w=0.5u l=22u
xrbottom vcm refn vss rppd w=0.5u l=66u

* Decoupling
* The top-plate switches return each conversion's kickback charge here during track.
xcdecap vcm vss cap_cmim w=36u l=36u   ; 2 pF
.ends

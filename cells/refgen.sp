* Reference common-mode divider

.subckt refgen refp refn vcm vss

* Divider
* 46 kohm across 0.8 V keeps it under 20 uA. The taps set vcm near 0.775 V, the middle of
* the range that the top plates may use (0.1 to 1.45 V), because the comparator's gate load
* leaves a gain of up to 0.86 at the slow corners and the plates swing about 0.66 V either way.
xrtop refp vcm vss rppd w=0.5u l=24.75u
xrbottom vcm refn vss rppd w=0.5u l=63.25u

* Decoupling
* The top-plate switches return each conversion's kickback charge here during track.
xcdecap vcm vss cap_cmim w=36u l=36u   ; 2 pF
.ends

* Converter testbench sources

* Clock and reset
* The clock starts high and falls at once, so that the logic, which leaves reset at its second
* track edge, converts from the second rising edge on. That conversion only settles the circuit,
* and the third rising edge takes the first sample.
.param fclk=150e6 period={1/fclk} tfirst={period/2 + 0.2n}
vclock clock_source 0 pulse({vdd} 0 {tfirst-period/2-50p} 100p 100p {period/2-100p} {period})
rclock clock_source clk 50
.ic v(clk)={vdd}
vreset reset_source 0 pwl(0 0 0.4n 0 0.5n {vdd})
rreset reset_source rst_n 1k

* References
vrefp refp_source 0 1.0
rrefp refp_source refp 5
vrefn refn_source 0 0.2
rrefn refn_source refn 5

* Input through 100 ohm per side
rinp srcp vinp 100
rinn srcn vinn 100

* Solver
* KLU cuts the matrix time of some 1000 MOSFETs and 900 capacitor units. The operating point
* of the bootstrap and booster nodes does not converge, so the runs start from uic, and every
* node gets a 1 Tohm path to ground, without which the transient stops with a time step too
* small in the first track phase.
.options klu rshunt=1e12

* Relative tolerance
* 2e-3 in place of the default 1e-3 cuts a quarter's CPU time by a quarter (395 to 296 s at tt).
* Over the whole sign-off run no row's figure changed by more than its own step (a code, a time
* step of the margin), though single codes that sit within a step of a threshold can move.
.options reltol=2e-3

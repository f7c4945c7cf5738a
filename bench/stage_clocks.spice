*------------------------------------------------------------------------------
* stage_clocks.spice   clocks, stage and load of the level benches
*------------------------------------------------------------------------------
.include supplies.spice
.include nextstage.spice

*------------------------------------------------------------------------------
* clocks, 10 MHz, 0.3 ns edges
*------------------------------------------------------------------------------
* phi1 and phi1e start high, so the operating point has every plate driven
vphi1    phi1_src  0  pulse({vdd} 0 47.2n 0.3n 0.3n 52.2n 100n)
rphi1    phi1_src  phi1   50
vphi1e   phi1e_src 0  pulse({vdd} 0 46.2n 0.3n 0.3n 53.2n 100n)
rphi1e   phi1e_src phi1e  50
vphi2    phi2_src  0  pulse(0 {vdd} 50n   0.3n 0.3n 47.2n 100n)
rphi2    phi2_src  phi2   50

* next stage's early phase, falls 1 ns before phi2
vphi2e   phi2e_src 0  pulse(0 {vdd} 50n   0.3n 0.3n 46.2n 100n)
rphi2e   phi2e_src phi2e  50

*------------------------------------------------------------------------------
* stage and next-stage load
*------------------------------------------------------------------------------
xdut     inp inn outp outn refp vcm refn thp thn ibias phi1 phi1e phi2 pd dh dl dvdd avdd avss stage

vvsum    vsum_src 0        1.1
rvsum    vsum_src vsum     10
xload    outp outn vsum vcm vcm vcm vcm phi1 phi2 phi2e avdd_bench avss nextstage

* code pins into the back end
.include codeload.spice

* wake.sp   wake-up from power-down with the clocks running
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/strongarm.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/subadc.spice
.include $ROOT/spice/stage.spice
.include $ROOT/bench/supplies.spice
.include $ROOT/bench/nextstage.spice

*------------------------------------------------------------------------------
* clocks and power-down
*------------------------------------------------------------------------------
* The run starts in power-down with the clocks stopped in the sampling state,
* so the operating point is the powered-down stage. The clocks start with
* phi1e falling at 46.2 ns, and pd falls at 100 ns, a whole period later.
vphi1    phi1_src  0  pulse({vdd} 0 47.2n 0.3n 0.3n 52.2n 100n)
rphi1    phi1_src  phi1   50
vphi1e   phi1e_src 0  pulse({vdd} 0 46.2n 0.3n 0.3n 53.2n 100n)
rphi1e   phi1e_src phi1e  50
vphi2    phi2_src  0  pulse(0 {vdd} 50n   0.3n 0.3n 47.2n 100n)
rphi2    phi2_src  phi2   50
vphi2e   phi2e_src 0  pulse(0 {vdd} 50n   0.3n 0.3n 46.2n 100n)
rphi2e   phi2e_src phi2e  50

* supplies.spice holds pd low through its 50 ohm, and this source in series
* lifts the pin until 100 ns.
vpdstep  pd_pin   pd       pwl(0 {vdd}  100n {vdd}  100.3n 0)

*------------------------------------------------------------------------------
* input levels
*------------------------------------------------------------------------------
* Nine levels in turn, from all three codes and with nine different residues,
* so a stage that has not woken cannot repeat a residue that fits. Levels
* change 60 ns into the period, while the input switches are open.
* levels (V): +0.70 -0.10 -0.55 +0.35 +0.15 -0.85 +0.90 +0.05 -0.40
vinp     inp_src  0  pwl(0 1.950
+ 60n 1.950  60.3n 1.550   160n 1.550  160.3n 1.325   260n 1.325  260.3n 1.775
+ 360n 1.775  360.3n 1.675   460n 1.675  460.3n 1.175   560n 1.175  560.3n 2.050
+ 660n 2.050  660.3n 1.625   760n 1.625  760.3n 1.400   860n 1.400  860.3n 1.950
+ 960n 1.950  960.3n 1.550   1060n 1.550  1060.3n 1.325   1160n 1.325  1160.3n 1.775)
rinp     inp_src  inp      50
vinn     inn_src  0  pwl(0 1.250
+ 60n 1.250  60.3n 1.650   160n 1.650  160.3n 1.875   260n 1.875  260.3n 1.425
+ 360n 1.425  360.3n 1.525   460n 1.525  460.3n 2.025   560n 2.025  560.3n 1.150
+ 660n 1.150  660.3n 1.575   760n 1.575  760.3n 1.800   860n 1.800  860.3n 1.250
+ 960n 1.250  960.3n 1.650   1060n 1.650  1060.3n 1.875   1160n 1.875  1160.3n 1.425)
rinn     inn_src  inn      50

*------------------------------------------------------------------------------
* stage and next-stage load
*------------------------------------------------------------------------------
xdut     inp inn outp outn refp vcm refn thp thn ibias phi1 phi1e phi2 pd_pin dh dl dvdd avdd avss stage

vvsum    vsum_src 0        1.1
rvsum    vsum_src vsum     10
xload    outp outn vsum vcm vcm vcm vcm phi1 phi2 phi2e avdd_bench avss nextstage

* code pins into the back end
.include $ROOT/bench/codeload.spice

* Every node gets 1e12 ohm to ground, because in power-down at -40 C some
* nodes of the core and of the pcas2 stack touch only off devices and Newton
* finds the matrix singular. That is under 4 pA a node. 1e13 ohm no longer
* converged at fast_cold once the pcas2 stack gained its follower.
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1

* Where Newton fails on the whole stage, the operating point falls back to
* a 30 us transient with a 2 us supply ramp.
optran 1 1 1 10n 30u 2u

* A wake-up at the 1 us limit is read at 1097 ns, and its period and the two
* reference periods still fit in the run.
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(dh) v(dl) v(pd_pin) i(vsupply)
tran 0.1n 1300n
wrdata wake.dat v(inp) v(inn) v(outp) v(outn) v(dh) v(dl) v(pd_pin) i(vsupply)
.endc
.end

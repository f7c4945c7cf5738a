* powerdown.sp   supply current with pd high and the clocks stopped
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
* clocks, two periods, then stopped in the sampling state
*------------------------------------------------------------------------------
* The stage converts for two periods, so its latches and bias lines hold the
* state of operation when the clocks stop at 200 ns with phi1 and phi1e high.
vphi1    phi1_src  0  pwl(0 {vdd}  47.2n {vdd}  47.5n 0  99.7n 0  100n {vdd}
+                                 147.2n {vdd} 147.5n 0 199.7n 0  200n {vdd})
rphi1    phi1_src  phi1   50
vphi1e   phi1e_src 0  pwl(0 {vdd}  46.2n {vdd}  46.5n 0  99.7n 0  100n {vdd}
+                                 146.2n {vdd} 146.5n 0 199.7n 0  200n {vdd})
rphi1e   phi1e_src phi1e  50
vphi2    phi2_src  0  pwl(0 0   50n 0   50.3n {vdd}  97.5n {vdd}  97.8n 0
+                           150n 0  150.3n {vdd} 197.5n {vdd} 197.8n 0)
rphi2    phi2_src  phi2   50
vphi2e   phi2e_src 0  pwl(0 0   50n 0   50.3n {vdd}  96.5n {vdd}  96.8n 0
+                           150n 0  150.3n {vdd} 196.5n {vdd} 196.8n 0)
rphi2e   phi2e_src phi2e  50

*------------------------------------------------------------------------------
* power-down, 50 ns after the clocks stop
*------------------------------------------------------------------------------
* supplies.spice holds pd low through its 50 ohm, and this source in series
* lifts the pin.
vpdstep  pd_pin   pd       pwl(0 0  250n 0  250.3n {vdd})

*------------------------------------------------------------------------------
* input, +0.4 V
*------------------------------------------------------------------------------
vinp     inp_src  0        1.8
rinp     inp_src  inp      50
vinn     inn_src  0        1.4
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

.option method=gear reltol=1e-4
.control
set num_threads=1

* Where Newton fails on the whole stage, the operating point falls back to
* a 30 us transient with a 2 us supply ramp.
optran 1 1 1 10n 30u 2u

set wr_singlescale
set wr_vecnames
* The step may grow to 10 ns, since nothing switches in power-down. At
* typical the current still falls for microseconds as the leakage settles,
* so its mean from 2 us on is an upper bound of the settled value.
save v(pd_pin) v(avdd) i(vsupply) i(vdsupply) v(ibias)
tran 0.1n 4u 0 10n
wrdata powerdown.dat v(pd_pin) v(avdd) i(vsupply) i(vdsupply) v(ibias)
.endc
.end

* settle.sp   full-scale residue settling with a 200 ns amplify phase
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/strongarm.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/subadc.spice
.include $ROOT/spice/stage.spice
.include $ROOT/bench/nextstage.spice
.include $ROOT/bench/supplies.spice

*------------------------------------------------------------------------------
* clocks, 250 ns period with phi2 lengthened to 200 ns, 0.3 ns edges
*------------------------------------------------------------------------------
* phi1 and phi1e start high, so the operating point has every plate driven
vphi1    phi1_src  0  pulse({vdd} 0 47.2n 0.3n 0.3n 202.2n 250n)
rphi1    phi1_src  phi1   50
vphi1e   phi1e_src 0  pulse({vdd} 0 46.2n 0.3n 0.3n 203.2n 250n)
rphi1e   phi1e_src phi1e  50
vphi2    phi2_src  0  pulse(0 {vdd} 50n   0.3n 0.3n 197.2n 250n)
rphi2    phi2_src  phi2   50
vphi2e   phi2e_src 0  pulse(0 {vdd} 50n   0.3n 0.3n 196.2n 250n)
rphi2e   phi2e_src phi2e  50

*------------------------------------------------------------------------------
* input and next-stage plate levels
*------------------------------------------------------------------------------
* Cycle 0 samples -1 V, cycle 1 +1 V and cycle 2 -1 V, so each measured
* residue step follows a cycle of the opposite full scale. Levels change
* 100 ns into the period, while the input switches are open.
vinp     inp_src  0  pwl(0 1.1  100n 1.1  100.3n 2.1  350n 2.1  350.3n 1.1)
rinp     inp_src  inp      50
vinn     inn_src  0  pwl(0 2.1  100n 2.1  100.3n 1.1  350n 1.1  350.3n 2.1)
rinn     inn_src  inn      50

* In phi1 the next stage holds its plates at the opposite full-scale
* residue of the one that this stage is about to deliver.
vplatep  platep_src 0  pwl(0 1.6  100n 1.6  100.3n 1.1  350n 1.1  350.3n 2.1)
rplatep  platep_src platep 10
vplaten  platen_src 0  pwl(0 1.6  100n 1.6  100.3n 2.1  350n 2.1  350.3n 1.1)
rplaten  platen_src platen 10

*------------------------------------------------------------------------------
* stage and next-stage load
*------------------------------------------------------------------------------
xdut     inp inn outp outn refp vcm refn thp thn ibias phi1 phi1e phi2 pd dh dl dvdd avdd avss stage

vvsum    vsum_src 0        1.1
rvsum    vsum_src vsum     10
xload    outp outn vsum platep platen platep platen phi1 phi2 phi2e avdd_bench avss nextstage

* code pins into the back end
.include $ROOT/bench/codeload.spice

.option method=gear reltol=1e-4
.control
set num_threads=1

* Where Newton fails on the whole stage, the operating point falls back to
* a 30 us transient with a 2 us supply ramp, long enough for the bias
* references to settle.
optran 1 1 1 10n 30u 2u

set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 0.05n 750n
wrdata settle.dat v(outp) v(outn)
.endc
.end

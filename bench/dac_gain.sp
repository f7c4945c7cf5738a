* dac_gain.sp   closed-loop gain from the references to the residue
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/bench/nextstage.spice
.include $ROOT/bench/supplies.spice
.include $ROOT/bench/amplify_state.spice
.include $ROOT/bench/routes_core.spice
.include $ROOT/bench/routes_array.spice

*------------------------------------------------------------------------------
* stage blocks in the amplify phase
*------------------------------------------------------------------------------
xcore    sumn   sump   outp   outn   vcm    cmfb   cmfb   ntail  ncas1  ncas2  pcas2  pcas1  pbias  avdd  avss  ota_core
xbias    ibias  ntail  ncas1  ncas2  pcas2  pcas1  pbias  vcmi   pd     avdd   avss   bias
xmdac    inp    inn    sump   sumn   outp   outn   refp   vcm    refn   vcmi   up     upb    mid  midb  down  downb
+        phi1   phi1e  phi2   avdd   avss   mdac

.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* up selected, so Cs of each side hangs on its reference and the residue
* follows refp - refn by Cs / Cf over one plus the inverse loop gain
alterparam code = 1
reset
op
wrdata dac_gain_op.dat v(vcmi) v(sump) v(sumn)

alter @vrefp[acmag] = 0.5
alter @vrefn[acmag] = 0.5
alter @vrefn[acphase] = 180
ac dec 10 1k 1meg
let vod  = v(outp) - v(outn)
let vref = v(refp) - v(refn)
wrdata dac_gain.dat vod vref
.endc
.end

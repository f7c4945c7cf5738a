* loop_dm.sp   amplify-phase differential loop gain by Tian probe
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/bench/nextstage.spice
.include $ROOT/bench/supplies.spice
.include $ROOT/bench/amplify_state.spice
.include $ROOT/bench/routes_core.spice
.include $ROOT/bench/routes_array.spice

*------------------------------------------------------------------------------
* stage blocks, loop broken between the core outputs and the array
*------------------------------------------------------------------------------
xcore    sumn   sump   outp_ota outn_ota vcm cmfb cmfb ntail ncas1 ncas2 pcas2 pcas1 pbias avdd avss ota_core
xbias    ibias  ntail  ncas1  ncas2  pcas2  pcas1  pbias  vcmi   pd     avdd   avss   bias
xmdac    inp    inn    sump   sumn   outp   outn   refp   vcm    refn   vcmi   up     upb    mid  midb  down  downb
+        phi1   phi1e  phi2   avdd   avss   mdac

* Tian probe, antisymmetric so that the P half sees the DM half circuit
vprobep  outp   outp_ota  dc 0 ac 1
iprobep  0      outp      dc 0 ac 0
vproben  outn   outn_ota  dc 0 ac 1 180
iproben  0      outn      dc 0 ac 0 180

.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata loop_dm_op.dat v(vcmi) v(sump) v(sumn)

ac dec 40 1k 10g
let vv = v(outp)
let iv = i(vprobep)
wrdata loop_dm_vrun.dat vv iv

alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec 40 1k 10g
let vi = v(outp)
let ii = i(vprobep)

* feedback factor, read here because the voltage probe of the first run splits
* the output and leaves only 1 / (1 + T) of its volt on the array side
let beta = (v(sump) - v(sumn)) / (v(outp) - v(outn))
wrdata loop_dm_irun.dat vi ii beta
.endc
.end

* loop_cm.sp   CMFB loop gain in both switch states by Tian probe
.include $ROOT/bench/nextstage.spice
.include $ROOT/bench/supplies.spice
.include $ROOT/bench/amplify_state.spice

*------------------------------------------------------------------------------
* stage blocks, loop broken at the cmfb net
*------------------------------------------------------------------------------
xota     sumn   sump   outp   outn   cmfb_ota ntail ncas1 ncas2 pcas2 pcas1 pbias avdd avss ota
xcmfb    outp   outn   vcm    cmfb_blk ntail  avdd   avss   cmfb
xbias    ibias  ntail  ncas1  ncas2  pcas2  pcas1  pbias  vcmi   avdd   avss   bias
xmdac    inp    inn    sump   sumn   outp   outn   refp   vcm    refn   vcmi   up     upb    mid  midb  down  downb
+        phi1   phi1e  phi2   avdd   avss   mdac

* Tian probe between the CMFB block and the OTA's CMFB gates
vprobe   cmfb_ota cmfb_blk dc 0 ac 1
iprobe   0      cmfb_ota   dc 0 ac 0

* cmfb_ota touches only gates and the probe, and the operating point
* fails to converge unless the node has some conductance of its own.
rprobe   cmfb_ota 0        1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* amplify phase, summing nodes on the inductors
op
let solved = v(vcmi)
alter vsumbias dc = $&solved
op
let solved = v(vcmi)
set sumbias = $&solved
alter vsumbias dc = $sumbias
op
wrdata loop_cm_op2.dat v(vcmi) v(sump) v(sumn)
ac dec 40 100k 10g
let vv = v(cmfb_ota)
let iv = i(vprobe)
wrdata loop_cm_phi2_vrun.dat vv iv
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100k 10g
let vi = v(cmfb_ota)
let ii = i(vprobe)
wrdata loop_cm_phi2_irun.dat vi ii

* sampling phase, outputs shorted and the load off
alterparam amplify = 0
reset
alter vsumbias dc = $sumbias
op
wrdata loop_cm_op1.dat v(vcmi) v(sump) v(sumn)
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 100k 10g
let vv = v(cmfb_ota)
let iv = i(vprobe)
wrdata loop_cm_phi1_vrun.dat vv iv
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100k 10g
let vi = v(cmfb_ota)
let ii = i(vprobe)
wrdata loop_cm_phi1_irun.dat vi ii
.endc
.end

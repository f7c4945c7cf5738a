* loop_cm.sp   CMFB loop gain in both switch states by Tian probe
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/bench/nextstage.spice
.include $ROOT/bench/supplies.spice
.include $ROOT/bench/amplify_state.spice
.include $ROOT/bench/routes_core.spice
.include $ROOT/bench/routes_array.spice

*------------------------------------------------------------------------------
* stage blocks, loop broken between the CMFB drive and the OTA's CMFB gates
*------------------------------------------------------------------------------
xcore    sumn   sump   outp   outn   vcm    cmfb_drive cmfb_gate ntail ncas1 ncas2 pcas2 pcas1 pbias avdd avss ota_core
xbias    ibias  ntail  ncas1  ncas2  pcas2  pcas1  pbias  vcmi   pd     avdd   avss   bias
xmdac    inp    inn    sump   sumn   outp   outn   refp   vcm    refn   vcmi   up     upb    mid  midb  down  downb
+        phi1   phi1e  phi2   avdd   avss   mdac

* Tian probe between the core's CMFB ports
vprobe   cmfb_gate cmfb_drive dc 0 ac 1
iprobe   0       cmfb_gate  dc 0 ac 0

* cmfb_gate touches only gates and the probe, and the operating point
* fails to converge unless the node has some conductance of its own.
rprobe   cmfb_gate 0        1e12

.option reltol=1e-4

* The sweep starts at 100 Hz, below the phi1 output pole, so its first point
* gives the low-frequency loop gain. In phi2 the output common mode also
* reaches the OTA inputs through Cf, which takes part of that gain.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* amplify phase
op
wrdata loop_cm_op2.dat v(vcmi) v(sump) v(sumn)
ac dec 40 100 10g
let vv = v(cmfb_gate)
let iv = i(vprobe)
wrdata loop_cm_phi2_vrun.dat vv iv
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 10g
let vi = v(cmfb_gate)
let ii = i(vprobe)
wrdata loop_cm_phi2_irun.dat vi ii

* sampling phase, outputs shorted and the load off
alterparam amplify = 0
reset
op
wrdata loop_cm_op1.dat v(vcmi) v(sump) v(sumn)
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 100 10g
let vv = v(cmfb_gate)
let iv = i(vprobe)
wrdata loop_cm_phi1_vrun.dat vv iv
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 10g
let vi = v(cmfb_gate)
let ii = i(vprobe)
wrdata loop_cm_phi1_irun.dat vi ii
.endc
.end

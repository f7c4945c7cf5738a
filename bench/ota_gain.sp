* ota_gain.sp   open-loop differential gain with CMFB and bias
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/bias.spice
.include $ROOT/bench/supplies.spice
.include $ROOT/bench/routes_core.spice

*------------------------------------------------------------------------------
* amplifier, inputs on vcmi
*------------------------------------------------------------------------------
xcore    inp    inn    outp   outn   vcm    cmfb   cmfb   ntail  ncas1  ncas2  pcas2  pcas1  pbias  avdd  avss  ota_core
xbias    ibias  ntail  ncas1  ncas2  pcas2  pcas1  pbias  vcmi   pd     avdd   avss   bias

vdrive   inp    vcmi     dc 0 ac 1
vhold    inn    vcmi     dc 0

* the amplify-phase load, about 1.1 pF a side
coutp    outp   avss     1.1p
coutn    outn   avss     1.1p

.nodeset v(vcmi)=1.08 v(ntail)=0.77 v(cmfb)=0.79

.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input offsets that put the outputs at vcm and at +/-1 V differential
dc vdrive -2m 2m 2u
let vod = v(outp) - v(outn)
let drive = v(inp) - v(vcmi)
meas dc offset find drive when vod=0
meas dc offset_pos find drive when vod=1
meas dc offset_neg find drive when vod=-1

* The measures live in the dc plot, so they are copied to variables before
* the next analysis changes the plot.
set offset = $&offset
set offset_pos = $&offset_pos
set offset_neg = $&offset_neg

* gain about each output level
alter vdrive dc = $offset
op
wrdata ota_gain_op.dat v(outp) v(outn)
ac dec 10 1 1g
let vod = v(outp) - v(outn)
wrdata ota_gain.dat vod

alter vdrive dc = $offset_pos
op
wrdata ota_gain_pos_op.dat v(outp) v(outn)
ac dec 10 1 1g
let vod = v(outp) - v(outn)
wrdata ota_gain_pos.dat vod

alter vdrive dc = $offset_neg
op
wrdata ota_gain_neg_op.dat v(outp) v(outn)
ac dec 10 1 1g
let vod = v(outp) - v(outn)
wrdata ota_gain_neg.dat vod
.endc
.end

* headroom.sp   saturation margin of core and bias devices at output levels
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/bias.spice
.include $ROOT/bench/supplies.spice
.include $ROOT/bench/routes_core.spice

*------------------------------------------------------------------------------
* amplifier open loop, inputs on vcmi
*------------------------------------------------------------------------------
xcore    inp    inn    outp   outn   vcm    cmfb   cmfb   ntail  ncas1  ncas2  pcas2  pcas1  pbias  avdd  avss  ota_core
xbias    ibias  ntail  ncas1  ncas2  pcas2  pcas1  pbias  vcmi   pd     avdd   avss   bias

vdrive   inp    vcmi     dc 0
vhold    inn    vcmi     dc 0

.nodeset v(vcmi)=1.08 v(ntail)=0.77 v(cmfb)=0.79

* Device operating points exist only in the schematic, since extraction
* renumbers devices, so this bench runs with signoff sim --schematic.
.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* input offsets that hold the differential output at 0 V and +/-1 V
dc vdrive -2m 2m 2u
let vod = v(outp) - v(outn)
let drive = v(inp) - v(vcmi)
meas dc drive_zero find drive when vod=0
meas dc drive_pos find drive when vod=1
meas dc drive_neg find drive when vod=-1

* The measures live in the dc plot, so they are copied to variables before
* the next analysis changes the plot.
set drive_zero = $&drive_zero
set drive_pos = $&drive_pos
set drive_neg = $&drive_neg

* ngspice cuts the device names of a show table to 21 characters, and the
* post script matches them back to the netlist of the run.
alter vdrive dc = $drive_zero
op
wrdata headroom_zero.dat v(outp) v(outn)
show n : vds vdss > headroom_zero.txt

alter vdrive dc = $drive_pos
op
wrdata headroom_pos.dat v(outp) v(outn)
show n : vds vdss > headroom_pos.txt

alter vdrive dc = $drive_neg
op
wrdata headroom_neg.dat v(outp) v(outn)
show n : vds vdss > headroom_neg.txt
.endc
.end

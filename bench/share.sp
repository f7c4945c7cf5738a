* share.sp   CMFB share of the OTA tail current, schematic only
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/strongarm.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/subadc.spice
.include $ROOT/spice/stage.spice
.include $ROOT/bench/stage_levels.spice

* Device currents exist only in the schematic, since extraction renumbers
* devices, so this bench runs with signoff sim --schematic.
.option method=gear reltol=1e-4
.control
set num_threads=1

* Where Newton fails on the whole stage, the operating point falls back to
* a 30 us transient with a 2 us supply ramp, long enough for the bias
* references to settle.
optran 1 1 1 10n 30u 2u

set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(vcm) v(outp) v(outn) v(dh) v(dl) v(avdd) i(vsupply) v(dvdd) i(vdsupply) @n.xdut.xcore.xota.xcmfb1a.nsg13_hv_nmos[ids] @n.xdut.xcore.xota.xcmfb2a.nsg13_hv_nmos[ids] @n.xdut.xcore.xota.xntaila.nsg13_hv_nmos[ids]
tran 0.1n 1100n
wrdata share.dat v(inp) v(inn) v(vcm) v(outp) v(outn) v(dh) v(dl) v(avdd) i(vsupply) v(dvdd) i(vdsupply) @n.xdut.xcore.xota.xcmfb1a.nsg13_hv_nmos[ids] @n.xdut.xcore.xota.xcmfb2a.nsg13_hv_nmos[ids] @n.xdut.xcore.xota.xntaila.nsg13_hv_nmos[ids]
.endc
.end

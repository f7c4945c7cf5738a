* held.sp   residue held by the next stage against the output
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/strongarm.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/subadc.spice
.include $ROOT/spice/stage.spice
.include $ROOT/bench/stage_levels.spice

* The load's plates are bench nets, so this reads the same on the extracted
* core. After phi2 falls the summing plates float, and the charge that they
* hold is the residue that the next stage amplifies.
.option method=gear reltol=1e-4
.control
set num_threads=1
optran 1 1 1 10n 30u 2u

set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(xload.sum_p) v(xload.cs_p) v(xload.cf_p) v(xload.sum_n) v(xload.cs_n) v(xload.cf_n)
tran 0.1n 1100n
wrdata held.dat v(inp) v(inn) v(outp) v(outn) v(xload.sum_p) v(xload.cs_p) v(xload.cf_p) v(xload.sum_n) v(xload.cs_n) v(xload.cf_n)
.endc
.end

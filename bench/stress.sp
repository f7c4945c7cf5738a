* stress.sp   peak device voltages over start-up and full-scale cycles
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/strongarm.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/spice/subadc.spice
.include $ROOT/spice/stage.spice
.include $ROOT/bench/nextstage.spice

*------------------------------------------------------------------------------
* supply and levels, every one ramped with avdd over 1 us
*------------------------------------------------------------------------------
vsupply  supply   0        pwl(0 0  1u {vdd})
rsupply  supply   avdd     0.5
vdsupply dsupply  0        pwl(0 0  1u {dvdd})
rdsupply dsupply  dvdd     0.5
vground  avss     0        0

vvcm     vcm_src  0        pwl(0 0  1u 1.6)
rvcm     vcm_src  vcm      10
vrefp    refp_src 0        pwl(0 0  1u 2.1)
rrefp    refp_src refp     10
vrefn    refn_src 0        pwl(0 0  1u 1.1)
rrefn    refn_src refn     10

vthp     thp_src  0        pwl(0 0  1u 1.725)
rthp     thp_src  thp      1k
vthn     thn_src  0        pwl(0 0  1u 1.475)
rthn     thn_src  thn      1k

iibias   supply   ibias    pwl(0 0  1u 20u)
ribias   ibias    avss     10meg

vpd      pd_src   0        0
rpd      pd_src   pd       50

vvsum    vsum_src 0        pwl(0 0  1u 1.1)
rvsum    vsum_src vsum     10

*------------------------------------------------------------------------------
* input, mid-scale after the ramp, then +1 V and -1 V in turn
*------------------------------------------------------------------------------
* The level changes 60 ns into each period from 2.06 us, while the input
* switches are open, so eight full-scale residues follow each other.
vinp     inp_src  0  pwl(0 0  1u 1.6  2060n 1.6
+ 2060.3n 2.1  2160n 2.1  2160.3n 1.1  2260n 1.1  2260.3n 2.1  2360n 2.1  2360.3n 1.1
+ 2460n 1.1  2460.3n 2.1  2560n 2.1  2560.3n 1.1  2660n 1.1  2660.3n 2.1  2760n 2.1  2760.3n 1.1)
rinp     inp_src  inp      50
vinn     inn_src  0  pwl(0 0  1u 1.6  2060n 1.6
+ 2060.3n 1.1  2160n 1.1  2160.3n 2.1  2260n 2.1  2260.3n 1.1  2360n 1.1  2360.3n 2.1
+ 2460n 2.1  2460.3n 1.1  2560n 1.1  2560.3n 2.1  2660n 2.1  2660.3n 1.1  2760n 1.1  2760.3n 2.1)
rinn     inn_src  inn      50

*------------------------------------------------------------------------------
* clocks, 10 MHz from t = 0, amplitude following the supply
*------------------------------------------------------------------------------
vphi1u   phi1_unit  0  pulse(1 0 47.2n 0.3n 0.3n 52.2n 100n)
vphi1eu  phi1e_unit 0  pulse(1 0 46.2n 0.3n 0.3n 53.2n 100n)
vphi2u   phi2_unit  0  pulse(0 1 50n   0.3n 0.3n 47.2n 100n)
vphi2eu  phi2e_unit 0  pulse(0 1 50n   0.3n 0.3n 46.2n 100n)
bphi1    phi1_src   0  v = v(supply) * v(phi1_unit)
bphi1e   phi1e_src  0  v = v(supply) * v(phi1e_unit)
bphi2    phi2_src   0  v = v(supply) * v(phi2_unit)
bphi2e   phi2e_src  0  v = v(supply) * v(phi2e_unit)
rphi1    phi1_src   phi1   50
rphi1e   phi1e_src  phi1e  50
rphi2    phi2_src   phi2   50
rphi2e   phi2e_src  phi2e  50

*------------------------------------------------------------------------------
* stage and next-stage load
*------------------------------------------------------------------------------
xdut     inp inn outp outn refp vcm refn thp thn ibias phi1 phi1e phi2 pd dh dl dvdd avdd avss stage
xload    outp outn vsum vcm vcm vcm vcm phi1 phi2 phi2e avdd avss nextstage

* code pins into the back end
.include $ROOT/bench/codeload.spice

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every node voltage is written, because the post script finds the nets of
* each device in the netlist of the run. The kit's MOS models add seven inner
* nodes a device, so the file is binary, about 0.6 GB.
set filetype=binary
save allv
tran 0.1n 2900n
write stress.raw
.endc
.end

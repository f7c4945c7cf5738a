* startup.sp   supply ramp from zero with the clocks running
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
* Each level reaches its nominal value as avdd reaches the corner supply, so
* no pin rises before the supply and every level is a fixed fraction of avdd.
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

vvsum    vsum_src 0        pwl(0 0  1u 1.1)
rvsum    vsum_src vsum     10

* power-down pin, low throughout
vpd      pd_src   0        0
rpd      pd_src   pd       50

*------------------------------------------------------------------------------
* input, mid-scale after the ramp, then one level a period in each code
*------------------------------------------------------------------------------
* The last four conversions see +0.70, -0.10, -0.55 and +0.15 V, so a stage
* that did not start cannot hold one residue that happens to fit. Levels
* change 60 ns into the period, while the input switches are open.
vinp     inp_src  0  pwl(0 0  1u 1.6  4560n 1.6
+ 4560.3n 1.950  4660n 1.950  4660.3n 1.550  4760n 1.550  4760.3n 1.325  4860n 1.325  4860.3n 1.675)
rinp     inp_src  inp      50
vinn     inn_src  0  pwl(0 0  1u 1.6  4560n 1.6
+ 4560.3n 1.250  4660n 1.250  4660.3n 1.650  4760n 1.650  4760.3n 1.875  4860n 1.875  4860.3n 1.525)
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
save v(inp) v(inn) v(outp) v(outn) v(vcm) v(dh) v(dl) i(vsupply)
* Steps of up to 1 ns, since the row reads the settled common mode. At
* typical it reads the same figure within 2 uV as with 0.2 ns steps.
tran 1n 5u
wrdata startup.dat v(inp) v(inn) v(outp) v(outn) v(vcm) v(dh) v(dl) i(vsupply)
.endc
.end

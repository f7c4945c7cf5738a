* noise.sp   sampled and amplify-phase noise (estimate from .noise)
.include $ROOT/bench/nextstage.spice

*------------------------------------------------------------------------------
* supply, references and static amplify-phase controls
*------------------------------------------------------------------------------
vsupply  supply   0        {vdd}
rsupply  supply   avdd     0.5
vground  avss     0        0

vvcm     vcm_src  0        1.6
rvcm     vcm_src  vcm      10
vrefp    refp_src 0        2.1
rrefp    refp_src refp     10
vrefn    refn_src 0        1.1
rrefn    refn_src refn     10

iibias   supply   ibias    20u
ribias   ibias    avss     10meg

* switch state: amplify is 1 for phi2 (mid selected), 0 for phi1
.param amplify = 1
vphi1    phi1_src  0  {(1 - amplify) * vdd}
rphi1    phi1_src  phi1   50
vphi1e   phi1e_src 0  {(1 - amplify) * vdd}
rphi1e   phi1e_src phi1e  50
vphi2    phi2_src  0  {amplify * vdd}
rphi2    phi2_src  phi2   50
vup      up    0  0
vupb     upb   0  {vdd}
vmid     mid   0  {amplify * vdd}
vmidb    midb  0  {(1 - amplify) * vdd}
vdown    down  0  0
vdownb   downb 0  {vdd}

vinp     inp_src  0        dc 1.6 ac 1
rinp     inp_src  inp      50
vinn     inn_src  0        1.6
rinn     inn_src  inn      50

*------------------------------------------------------------------------------
* stage blocks
*------------------------------------------------------------------------------
xota     sumn   sump   outp   outn   cmfb   ntail ncas1 ncas2 pcas2 pcas1 pbias avdd avss ota
xcmfb    outp   outn   vcm    cmfb   ntail  avdd   avss   cmfb
xbias    ibias  ntail  ncas1  ncas2  pcas2  pcas1  pbias  vcmi   avdd   avss   bias
xmdac    inp    inn    sump   sumn   outp   outn   refp   vcm    refn   vcmi   up     upb    mid  midb  down  downb
+        phi1   phi1e  phi2   avdd   avss   mdac

* The summing nodes touch only capacitors and gates in phi2, so they are
* biased from vcmi through inductors that are open at loop frequencies.
* With the inductors on vcmi itself the operating point fails to converge at
* slow_cold, so they hang from a bench source that the control section sets
* to the solved vcmi, and the run is void where the two differ by 5 mV.
vsumbias sumbias 0      1.1
lsump    sumbias sump   1g
lsumn    sumbias sumn   1g

* noiseless probe of the charge sampled on Cs and Cf, both sides
esample  sampled 0 vol='((v(xmdac.cs_p) + v(xmdac.cf_p)) / 2 - v(sump)) - ((v(xmdac.cs_n) + v(xmdac.cf_n)) / 2 - v(sumn))'

*------------------------------------------------------------------------------
* next-stage load
*------------------------------------------------------------------------------
vvsum    vsum_src 0        1.1
rvsum    vsum_src vsum     10
xload    outp outn vsum vcm vcm vcm vcm phi1 phi2 avdd avss nextstage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* amplify phase, output noise over the closed-loop gain of two
op
let solved = v(vcmi)
alter vsumbias dc = $&solved
op
let solved = v(vcmi)
set sumbias = $&solved
alter vsumbias dc = $sumbias
op
wrdata noise_op2.dat v(vcmi) v(sump) v(sumn)
noise v(outp, outn) vinp dec 20 10k 10g
setplot previous
wrdata noise_amplify.dat onoise_spectrum

* sampling phase, noise across the sampling capacitors
alterparam amplify = 0
reset
alter vsumbias dc = $sumbias
noise v(sampled) vinp dec 20 10k 100g
setplot previous
wrdata noise_sampled.dat onoise_spectrum
.endc
.end

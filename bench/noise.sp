* noise.sp   sampled and amplify-phase noise (estimate from .noise)
.include $ROOT/spice/ota_core.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/mdac.spice
.include $ROOT/bench/nextstage.spice
.include $ROOT/bench/supplies.spice
.include $ROOT/bench/amplify_state.spice
.include $ROOT/bench/routes_core.spice
.include $ROOT/bench/routes_array.spice

*------------------------------------------------------------------------------
* stage blocks
*------------------------------------------------------------------------------
xcore    sumn   sump   outp   outn   vcm    cmfb   cmfb   ntail ncas1 ncas2 pcas2 pcas1 pbias avdd avss ota_core
xbias    ibias  ntail  ncas1  ncas2  pcas2  pcas1  pbias  vcmi   pd     avdd   avss   bias
xmdac    inp    inn    sump   sumn   outp   outn   refp   vcm    refn   vcmi   up     upb    mid  midb  down  downb
+        phi1   phi1e  phi2   avdd   avss   mdac

* noiseless probe of the charge sampled on Cs and Cf, both sides
esample  sampled 0 vol='((v(xmdac.cs_p) + v(xmdac.cf_p)) / 2 - v(sump)) - ((v(xmdac.cs_n) + v(xmdac.cf_n)) / 2 - v(sumn))'

.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* amplify phase, output noise over the closed-loop gain of two
op
wrdata noise_op2.dat v(vcmi) v(sump) v(sumn)
noise v(outp, outn) vinp dec 20 10k 10g
setplot previous
wrdata noise_amplify.dat onoise_spectrum

* sampling phase, noise across the sampling capacitors
alterparam amplify = 0
reset
noise v(sampled) vinp dec 20 10k 100g
setplot previous
wrdata noise_sampled.dat onoise_spectrum
.endc
.end

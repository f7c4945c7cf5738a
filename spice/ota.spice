*------------------------------------------------------------------------------
* ota.spice   triple-cascode telescopic OTA, tail-shared CMFB
*------------------------------------------------------------------------------
.subckt ota inp inn outp outn cmfb ntail ncas1 ncas2 pcas2 pcas1 pbias avdd avss

* half A: gate inp, drain outn, one tail node for both halves
xntaila  tail   ntail  avss   avss  sg13_hv_nmos w=112u l=1u   ng=8   $ 140 uA at 1.25 uA/um, vdsat near 0.1 V leaves the stack its headroom
xcmfb1a  tail   cmfb   avss   avss  sg13_hv_nmos w=14u  l=0.6u ng=2   $ 30 uA, equal to one CMFB mirror unit, short L keeps the cmfb pole high
xcmfb2a  tail   cmfb   avss   avss  sg13_hv_nmos w=14u  l=0.6u ng=2   $ second CMFB share, placed above INPUT for a common centroid
xinputa  x1a    inp    tail   avss  sg13_hv_nmos w=100u l=0.5u ng=10  $ 200 uA, gm/Id about 12 sets gm near 2.5 mS, so the loop crosses above 100 MHz
xncas1a  x2a    ncas1  x1a    avss  sg13_hv_nmos w=60u  l=0.5u ng=6   $ first cascode, sees at most 0.5 V across it
xncas2a  outn   ncas2  x2a    avss  sg13_hv_nmos w=60u  l=0.6u ng=6   $ drain on the output, so L is the full-rail 0.6 um
xpcas2a  outn   pcas2  y2a    avdd  sg13_hv_pmos w=80u  l=0.5u ng=8   $ wide for a small vdsat at 200 uA
xpcas1a  y2a    pcas1  y1a    avdd  sg13_hv_pmos w=80u  l=0.5u ng=8   $ equal to PCAS2
xpbiasa  y1a    pbias  avdd   avdd  sg13_hv_pmos w=160u l=1u   ng=16  $ 200 uA at 1.25 uA/um, long L for the mirror ratio to the bias replica

* half B: gate inn, drain outp
xntailb  tail   ntail  avss   avss  sg13_hv_nmos w=112u l=1u   ng=8   $ matched to half A
xcmfb1b  tail   cmfb   avss   avss  sg13_hv_nmos w=14u  l=0.6u ng=2   $ matched to half A
xcmfb2b  tail   cmfb   avss   avss  sg13_hv_nmos w=14u  l=0.6u ng=2   $ matched to half A
xinputb  x1b    inn    tail   avss  sg13_hv_nmos w=100u l=0.5u ng=10  $ matched to half A
xncas1b  x2b    ncas1  x1b    avss  sg13_hv_nmos w=60u  l=0.5u ng=6   $ matched to half A
xncas2b  outp   ncas2  x2b    avss  sg13_hv_nmos w=60u  l=0.6u ng=6   $ matched to half A
xpcas2b  outp   pcas2  y2b    avdd  sg13_hv_pmos w=80u  l=0.5u ng=8   $ matched to half A
xpcas1b  y2b    pcas1  y1b    avdd  sg13_hv_pmos w=80u  l=0.5u ng=8   $ matched to half A
xpbiasb  y1b    pbias  avdd   avdd  sg13_hv_pmos w=160u l=1u   ng=16  $ matched to half A

* output compensation
* In phi1 the outputs carry only their own parasitics, and the CMFB loop
* crosses above its non-dominant poles. These caps hold its margin there with
* the low CMFB degeneration that its matching needs, and cost the amplify
* phase about a quarter of its bandwidth.
xccompp  outp   avss   cap_cmim w=20u   l=20u                         $ 600 fF
xccompn  outn   avss   cap_cmim w=20u   l=20u                         $ 600 fF

.ends ota

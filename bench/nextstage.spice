*------------------------------------------------------------------------------
* nextstage.spice   Next-stage sampling network as the output load
*------------------------------------------------------------------------------
* ports: outp outn (stage outputs), vsum (summing level), csp csn (Cs level in phi1), cfp cfn (Cf level in phi1), phi1 phi2 phi2e, avdd avss
.subckt nextstage outp outn vsum csp csn cfp cfn phi1 phi2 phi2e avdd avss

*------------------------------------------------------------------------------
* Clock complements
*------------------------------------------------------------------------------
xphi1p   phi1b  phi1    avdd   avdd  sg13_hv_pmos w=8u   l=0.5u ng=2  $ four PMOS gates of 8 um
xphi1n   phi1b  phi1    avss   avss  sg13_hv_nmos w=4u   l=0.6u ng=1  $ balanced against xphi1p
xphi2p   phi2b  phi2    avdd   avdd  sg13_hv_pmos w=8u   l=0.5u ng=2  $ four PMOS gates of 8 um
xphi2n   phi2b  phi2    avss   avss  sg13_hv_nmos w=4u   l=0.6u ng=1  $ balanced against xphi2p

*------------------------------------------------------------------------------
* P side
*------------------------------------------------------------------------------

* sampling from outp
xsamsp   cs_p   phi2    outp   avss  sg13_hv_nmos w=4u   l=0.6u ng=1  $ half the first-stage input switch for half the capacitance
xsamsq   cs_p   phi2b   outp   avdd  sg13_hv_pmos w=8u   l=0.5u ng=2  $ half the first-stage input switch
xsamfp   cf_p   phi2    outp   avss  sg13_hv_nmos w=4u   l=0.6u ng=1  $ matched to xsamsp
xsamfq   cf_p   phi2b   outp   avdd  sg13_hv_pmos w=8u   l=0.5u ng=2  $ matched to xsamsq

* summing plates
* The summing switch opens on phi2e, 1 ns before the sampling switches, so
* the held charge is frozen before this stage's outputs are released. The
* phi1 switch stands in for the virtual ground of the next amplifier.
xsump    sum_p  phi2e   vsum   avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ half the first-stage summing switch
xholdp   sum_p  phi1    vsum   avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ as xsump

* capacitors, 0.25 pF each
xcsp1    sum_p  cs_p    cap_cmim  w=9.08u  l=9.08u  $ 125 fF unit
xcsp2    sum_p  cs_p    cap_cmim  w=9.08u  l=9.08u  $ unit
xcfp1    sum_p  cf_p    cap_cmim  w=9.08u  l=9.08u  $ unit
xcfp2    sum_p  cf_p    cap_cmim  w=9.08u  l=9.08u  $ unit

* amplify-phase drive
xdrvsp   cs_p   phi1    csp    avss  sg13_hv_nmos w=4u   l=0.6u ng=1  $ as xsamsp
xdrvsq   cs_p   phi1b   csp    avdd  sg13_hv_pmos w=8u   l=0.5u ng=2  $ as xsamsq
xdrvfp   cf_p   phi1    cfp    avss  sg13_hv_nmos w=4u   l=0.6u ng=1  $ as xsamsp
xdrvfq   cf_p   phi1b   cfp    avdd  sg13_hv_pmos w=8u   l=0.5u ng=2  $ as xsamsq

*------------------------------------------------------------------------------
* N side
*------------------------------------------------------------------------------

* sampling from outn
xsamsn   cs_n   phi2    outn   avss  sg13_hv_nmos w=4u   l=0.6u ng=1  $ matched to xsamsp
xsamsr   cs_n   phi2b   outn   avdd  sg13_hv_pmos w=8u   l=0.5u ng=2  $ matched to xsamsq
xsamfn   cf_n   phi2    outn   avss  sg13_hv_nmos w=4u   l=0.6u ng=1  $ matched to xsamsp
xsamfr   cf_n   phi2b   outn   avdd  sg13_hv_pmos w=8u   l=0.5u ng=2  $ matched to xsamsq

* summing plates
xsumn    sum_n  phi2e   vsum   avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ matched to xsump
xholdn   sum_n  phi1    vsum   avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ matched to xholdp

* capacitors, 0.25 pF each
xcsn1    sum_n  cs_n    cap_cmim  w=9.08u  l=9.08u  $ unit
xcsn2    sum_n  cs_n    cap_cmim  w=9.08u  l=9.08u  $ unit
xcfn1    sum_n  cf_n    cap_cmim  w=9.08u  l=9.08u  $ unit
xcfn2    sum_n  cf_n    cap_cmim  w=9.08u  l=9.08u  $ unit

* amplify-phase drive
xdrvsn   cs_n   phi1    csn    avss  sg13_hv_nmos w=4u   l=0.6u ng=1  $ as xsamsp
xdrvsr   cs_n   phi1b   csn    avdd  sg13_hv_pmos w=8u   l=0.5u ng=2  $ as xsamsq
xdrvfn   cf_n   phi1    cfn    avss  sg13_hv_nmos w=4u   l=0.6u ng=1  $ as xsamsp
xdrvfr   cf_n   phi1b   cfn    avdd  sg13_hv_pmos w=8u   l=0.5u ng=2  $ as xsamsq

*------------------------------------------------------------------------------
* Wire load estimates
*------------------------------------------------------------------------------
csum_p   sum_p  avss    10f
csum_n   sum_n  avss    10f
ccs_p    cs_p   avss    10f
ccf_p    cf_p   avss    10f
ccs_n    cs_n   avss    10f
ccf_n    cf_n   avss    10f

.ends nextstage

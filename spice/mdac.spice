*------------------------------------------------------------------------------
* mdac.spice   Flip-around capacitor array with CMOS switches
*------------------------------------------------------------------------------
.subckt mdac inp inn sump sumn outp outn refp vcm refn vcmi up upb mid midb down downb
+ phi1 phi1e phi2 avdd avss

*------------------------------------------------------------------------------
* Clock complements
*------------------------------------------------------------------------------
xphi1p   phi1b  phi1    avdd   avdd  sg13_hv_pmos w=16u  l=0.5u ng=2  $ four input PMOS gates, about 0.15 pF, well under 1 ns
xphi1n   phi1b  phi1    avss   avss  sg13_hv_nmos w=8u   l=0.6u ng=2  $ balanced against xphi1p
xphi1ep  phi1eb phi1e   avdd   avdd  sg13_hv_pmos w=4u   l=0.5u ng=1  $ two dummy gates only
xphi1en  phi1eb phi1e   avss   avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ balanced against xphi1ep
xphi2p   phi2b  phi2    avdd   avdd  sg13_hv_pmos w=16u  l=0.5u ng=2  $ two feedback PMOS and the short NMOS, about 0.25 pF
xphi2n   phi2b  phi2    avss   avss  sg13_hv_nmos w=8u   l=0.6u ng=2  $ balanced against xphi2p

*------------------------------------------------------------------------------
* P side
*------------------------------------------------------------------------------

* input tracking
xinsp    cs_p   phi1    inp    avss  sg13_hv_nmos w=8u   l=0.6u ng=2  $ with xinsq, 0.05 % of a 1 V step in about 11 ns
xinsq    cs_p   phi1b   inp    avdd  sg13_hv_pmos w=16u  l=0.5u ng=2  $ twice the NMOS width for the weaker PMOS
xinfp    cf_p   phi1    inp    avss  sg13_hv_nmos w=8u   l=0.6u ng=2  $ matched to xinsp
xinfq    cf_p   phi1b   inp    avdd  sg13_hv_pmos w=16u  l=0.5u ng=2  $ matched to xinsq

* summing-node reset
* The summing and plate nodes have no DC path outside phi1. Benches must start
* with phi1 and phi1e high, or the operating point fails.
xsump    sump   phi1e   vcmi   avss  sg13_hv_nmos w=4u   l=0.6u ng=1  $ sets most of the 1.4 ns tracking tau, small for low injection
xdump    sump   phi1eb  sump   avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ half of xsump, cuts the sampling step from 9 mV to 0.5 mV

* sampling and feedback capacitors
xcsp1    sump   cs_p    cap_cmim  w=9.08u  l=9.08u  $ 125 fF unit, top plate on the summing node
xcsp2    sump   cs_p    cap_cmim  w=9.08u  l=9.08u  $ unit
xcsp3    sump   cs_p    cap_cmim  w=9.08u  l=9.08u  $ unit
xcsp4    sump   cs_p    cap_cmim  w=9.08u  l=9.08u  $ unit
xcfp1    sump   cf_p    cap_cmim  w=9.08u  l=9.08u  $ unit
xcfp2    sump   cf_p    cap_cmim  w=9.08u  l=9.08u  $ unit
xcfp3    sump   cf_p    cap_cmim  w=9.08u  l=9.08u  $ unit
xcfp4    sump   cf_p    cap_cmim  w=9.08u  l=9.08u  $ unit

* feedback switch
xfbp     cf_p   phi2    outp   avss  sg13_hv_nmos w=20u  l=0.6u ng=2  $ inside the loop, 0.1 to 0.2 ns with Cf
xfbq     cf_p   phi2b   outp   avdd  sg13_hv_pmos w=40u  l=0.5u ng=4  $ carries the top of the output swing

* reference selection
* refp and refn each pass through the one device type that conducts at that
* level, which keeps the select load of the decoder down.
xrefpp   cs_p   upb     refp   avdd  sg13_hv_pmos w=40u  l=0.5u ng=4  $ about 0.25 ns with Cs
xvcmpn   cs_p   mid     vcm    avss  sg13_hv_nmos w=20u  l=0.6u ng=2  $ with xvcmpp, about 0.15 ns with Cs
xvcmpp   cs_p   midb    vcm    avdd  sg13_hv_pmos w=40u  l=0.5u ng=4  $ twice the NMOS width for the weaker PMOS
xrefnp   cs_p   down    refn   avss  sg13_hv_nmos w=20u  l=0.6u ng=2  $ about 0.12 ns with Cs

*------------------------------------------------------------------------------
* N side
*------------------------------------------------------------------------------

* input tracking
xinsn    cs_n   phi1    inn    avss  sg13_hv_nmos w=8u   l=0.6u ng=2  $ matched to xinsp
xinsr    cs_n   phi1b   inn    avdd  sg13_hv_pmos w=16u  l=0.5u ng=2  $ matched to xinsq
xinfn    cf_n   phi1    inn    avss  sg13_hv_nmos w=8u   l=0.6u ng=2  $ matched to xinsp
xinfr    cf_n   phi1b   inn    avdd  sg13_hv_pmos w=16u  l=0.5u ng=2  $ matched to xinsq

* summing-node reset
xsumn    sumn   phi1e   vcmi   avss  sg13_hv_nmos w=4u   l=0.6u ng=1  $ matched to xsump
xdumn    sumn   phi1eb  sumn   avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ matched to xdump

* sampling and feedback capacitors
xcsn1    sumn   cs_n    cap_cmim  w=9.08u  l=9.08u  $ unit
xcsn2    sumn   cs_n    cap_cmim  w=9.08u  l=9.08u  $ unit
xcsn3    sumn   cs_n    cap_cmim  w=9.08u  l=9.08u  $ unit
xcsn4    sumn   cs_n    cap_cmim  w=9.08u  l=9.08u  $ unit
xcfn1    sumn   cf_n    cap_cmim  w=9.08u  l=9.08u  $ unit
xcfn2    sumn   cf_n    cap_cmim  w=9.08u  l=9.08u  $ unit
xcfn3    sumn   cf_n    cap_cmim  w=9.08u  l=9.08u  $ unit
xcfn4    sumn   cf_n    cap_cmim  w=9.08u  l=9.08u  $ unit

* feedback switch
xfbn     cf_n   phi2    outn   avss  sg13_hv_nmos w=20u  l=0.6u ng=2  $ matched to xfbp
xfbr     cf_n   phi2b   outn   avdd  sg13_hv_pmos w=40u  l=0.5u ng=4  $ matched to xfbq

* reference selection, swapped against the P side
xrefnn   cs_n   up      refn   avss  sg13_hv_nmos w=20u  l=0.6u ng=2  $ matched to xrefnp
xvcmnn   cs_n   mid     vcm    avss  sg13_hv_nmos w=20u  l=0.6u ng=2  $ matched to xvcmpn
xvcmnp   cs_n   midb    vcm    avdd  sg13_hv_pmos w=40u  l=0.5u ng=4  $ matched to xvcmpp
xrefpn   cs_n   downb   refp   avdd  sg13_hv_pmos w=40u  l=0.5u ng=4  $ matched to xrefpp

*------------------------------------------------------------------------------
* Output short
*------------------------------------------------------------------------------

* Closed whenever phi2 is low, so the OTA stays shorted from phi1e falling
* until Cf closes the loop. The input switches leave up to 0.3 V between sump
* and sumn when phi1 falls. The sampled charge is unchanged by it.
xshortn  outp   phi2b   outn   avss  sg13_hv_nmos w=16u  l=0.6u ng=2  $ 0.3 to 0.5 kohm with xshortp, far below the OTA output resistance
xshortp  outp   phi2    outn   avdd  sg13_hv_pmos w=32u  l=0.5u ng=4  $ twice the NMOS width for the weaker PMOS

.ends mdac

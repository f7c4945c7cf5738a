*------------------------------------------------------------------------------
* bias.spice   cascode bias generator with vcmi replica
*------------------------------------------------------------------------------
.subckt bias ibias ntail ncas1 ncas2 pcas2 pcas1 pbias vcmi pd avdd avss

* NMOS reference
* The INPUT replica above the NTAIL replica puts the replica's drain at the
* OTA tail voltage, so the 7:1 current ratio to NTAIL carries no DIBL error.
xrefin   ibias  vcmi   nref   avss  sg13_hv_nmos w=10u  l=0.5u ng=1   $ INPUT density at 20 uA
xreftl   nref   ibias  avss   avss  sg13_hv_nmos w=16u  l=1u   ng=2   $ NTAIL density at 20 uA
xrfilt   ibias  ntail  avss   rppd  w=0.5u l=20u   b=0               $ about 10 kohm, with the cap keeps bench noise off ntail
xcfilt   ntail  avss   cap_cmim w=20u l=20u                           $ about 0.6 pF

* PMOS reference
xpsnkt   psnk   ntail  avss   avss  sg13_hv_nmos w=64u  l=1u   ng=8   $ NTAIL replica at 80 uA, four times the reference, since its mismatch moves all of PBIAS and with it the output common mode
xpsnki   pbias  vcmi   psnk   avss  sg13_hv_nmos w=40u  l=0.5u ng=4   $ INPUT replica keeps the sink drain at the tail voltage
xprefc   pbias  pcas1  prefs  avdd  sg13_hv_pmos w=32u  l=0.5u ng=4   $ PCAS1 replica, holds the PBIAS replica drain near avdd - 0.3 V
xprefb   prefs  pbias  avdd   avdd  sg13_hv_pmos w=64u  l=1u   ng=8   $ PBIAS replica, 80 uA against 200 uA, matched to xpsnkt in area

* vcmi replica
xvsrcb   vsrc   pbias  avdd   avdd  sg13_hv_pmos w=16u  l=1u   ng=2   $ 20 uA source, PBIAS density
xvsrcc   vcmi   pcas1  vsrc   avdd  sg13_hv_pmos w=8u   l=0.5u ng=1   $ PCAS1 density
xvdiode  vcmi   vcmi   avss   avss  sg13_hv_nmos w=1.6u l=1u   ng=1   $ Vgs of INPUT plus the 0.3 V that the tail needs

* ncas1 stack
* ncas1 sits a resistor drop above a vcmi replica, so it follows the OTA tail
* over process and temperature. A stack of two diodes would fall about twice
* as fast as vcmi with fast devices when hot, and leave INPUT in triode.
xn1srcb  n1src  pbias  avdd   avdd  sg13_hv_pmos w=16u  l=1u   ng=2   $ 20 uA source
xn1srcc  ncas1  pcas1  n1src  avdd  sg13_hv_pmos w=8u   l=0.5u ng=1   $ cascode of the source
xn1shift ncas1  n1mid  avss   rppd  w=0.5u l=32u   b=0               $ about 0.33 V at 20 uA, leaves INPUT 25 to 125 mV above Vdsat
xn1bot   n1mid  n1mid  avss   avss  sg13_hv_nmos w=1.6u l=1u   ng=1   $ vcmi replica, equal to xvdiode

* ncas2 stack
* ncas2 is ncas1 shifted up by a Vgs difference and a resistor drop. The Vgs
* difference grows with NCAS1 Vdsat when hot, and the resistor keeps the step
* up when cold, so NCAS1 keeps its headroom without taking the output swing.
xn2srcb  n2src  pbias  avdd   avdd  sg13_hv_pmos w=16u  l=1u   ng=2   $ 20 uA source
xn2srcc  ncas2  pcas1  n2src  avdd  sg13_hv_pmos w=8u   l=0.5u ng=1   $ cascode of the source
xn2shift ncas2  n2dio  avss   rppd  w=0.5u l=11u   b=0               $ about 0.11 V at 20 uA
xn2top   n2dio  n2dio  n2mid  avss  sg13_hv_nmos w=4u   l=0.5u ng=1   $ 5 uA/um, against xn2fol about 0.18 V, rising with temperature
xn2fol   avdd   ncas1  n2mid  avss  sg13_hv_nmos w=40u  l=0.5u ng=4   $ follower from ncas1, 0.5 uA/um, same source so no body effect difference
xn2sink  n2mid  ntail  avss   avss  sg13_hv_nmos w=32u  l=1u   ng=4   $ 40 uA, NTAIL density, for both devices above

* pcas1 diode
xp1snkt  p1snk  ntail  avss   avss  sg13_hv_nmos w=16u  l=1u   ng=2   $ 20 uA sink
xp1snki  pcas1  vcmi   p1snk  avss  sg13_hv_nmos w=10u  l=0.5u ng=1   $ cascode of the sink
xp1dio   pcas1  pcas1  avdd   avdd  sg13_hv_pmos w=1u   l=0.5u ng=1   $ PCAS1 Vsg plus the 0.3 V PBIAS needs

* pcas2 stack
* pcas2 follows pcas1 down by a Vsg difference and a resistor drop, 0.36 to
* 0.40 V over the corners, so PCAS1 and PCAS2 share the room that PBIAS
* leaves. The long top device in its own well sits 0.09 V above the follower
* at ss and 0.12 V at ff, against the spread of the rppd drop.
* With an output at 2.1 V on 3.0 V, PCAS1 and PCAS2 together keep at most
* 40 mV above Vdsat at fast_hot and none at slow_hot, so no pcas2 level gives
* both of them 50 mV there. The drop is sized for 50 mV at the other corners.
xp2srcb  p2mid  pbias  avdd   avdd  sg13_hv_pmos w=32u  l=1u   ng=4   $ 40 uA, PBIAS density, for both devices below
xp2fol   avss   pcas1  p2mid  avdd  sg13_hv_pmos w=16u  l=0.5u ng=2   $ follower from pcas1, 1.25 uA/um
xp2top   p2dio  p2dio  p2mid  p2mid sg13_hv_pmos w=16u  l=2u   ng=2   $ bulk on its source, about 0.1 V above xp2fol
xp2shift p2dio  pcas2  avss   rppd  w=0.5u l=27u   b=0               $ about 0.28 V at 20 uA
xp2snkt  p2snk  ntail  avss   avss  sg13_hv_nmos w=16u  l=1u   ng=2   $ 20 uA sink
xp2snki  pcas2  vcmi   p2snk  avss  sg13_hv_nmos w=10u  l=0.5u ng=1   $ cascode of the sink

* start-up
* Every branch conducts only once vcmi is up, so the bias has a second,
* dead operating point. While vcmi is low the kick devices pull pbias and
* pcas1 down, the PMOS sources lift vcmi, and once vcmi is up they turn off.
xsupull  start  avss   suen   avdd  sg13_hv_pmos w=2u   l=20u  ng=1   $ weak pull-up, about 8 uA, strong enough that Newton finds the bias operating point
xsusense start  vcmi   avss   avss  sg13_hv_nmos w=2u   l=1u   ng=1   $ pulls start to avss once vcmi passes Vth
xsukickb pbias  start  avss   avss  sg13_hv_nmos w=1u   l=1u   ng=1   $ pulls pbias down while the bias is dead
xsukickc pcas1  start  avss   avss  sg13_hv_nmos w=1u   l=1u   ng=1   $ opens the cascodes of the PMOS sources

* power-down
* pd high shunts ibias, puts every line at the rail that turns its devices
* off and holds start low. The start-up pull-up is switched off in series,
* because a held start node would otherwise draw its 8 uA from avdd. Its own
* long gate on pd stalled the transient at the 0.3 ns pd edge.
xsuen    suen   pd     avdd   avdd  sg13_hv_pmos w=2u   l=0.5u ng=1   $ series switch of the pull-up, about 23 mV at 8 uA
xpdinvp  pdb    pd     avdd   avdd  sg13_hv_pmos w=1u   l=0.5u ng=1   $ pd complement for the PMOS pull-ups
xpdinvn  pdb    pd     avss   avss  sg13_hv_nmos w=1u   l=0.6u ng=1   $ as above
xpdibias ibias  pd     avss   avss  sg13_hv_nmos w=2u   l=0.6u ng=1   $ takes the 20 uA of the pin at 12 to 25 mV
xpdntail ntail  pd     avss   avss  sg13_hv_nmos w=1u   l=0.6u ng=1   $ full-rail gate, minimum NMOS length
xpdncas1 ncas1  pd     avss   avss  sg13_hv_nmos w=1u   l=0.6u ng=1   $ as above
xpdncas2 ncas2  pd     avss   avss  sg13_hv_nmos w=1u   l=0.6u ng=1   $ as above
xpdvcmi  vcmi   pd     avss   avss  sg13_hv_nmos w=1u   l=0.6u ng=1   $ leaves vcmi below xsusense Vth, so pd low always kicks
xpdstart start  pd     avss   avss  sg13_hv_nmos w=1u   l=0.6u ng=1   $ keeps the kick devices off
xpdpbias pbias  pdb    avdd   avdd  sg13_hv_pmos w=1u   l=0.5u ng=1   $ full-rail gate, minimum PMOS length
xpdpcas1 pcas1  pdb    avdd   avdd  sg13_hv_pmos w=1u   l=0.5u ng=1   $ as above
xpdpcas2 pcas2  pdb    avdd   avdd  sg13_hv_pmos w=1u   l=0.5u ng=1   $ as above

* decoupling
xcncas1  ncas1  avss   cap_cmim w=10u l=10u                           $ about 0.15 pF each, holds the gates against the OTA's Cgd kick
xcncas2  ncas2  avss   cap_cmim w=10u l=10u                           $ as above
xcpcas2  pcas2  avdd   cap_cmim w=10u l=10u                           $ as above
xcpcas1  pcas1  avdd   cap_cmim w=10u l=10u                           $ as above
xcpbias  pbias  avdd   cap_cmim w=10u l=10u                           $ as above
xcvcmi   vcmi   avss   cap_cmim w=20u l=20u                           $ about 0.6 pF, vcmi feeds the summing switches

.ends bias

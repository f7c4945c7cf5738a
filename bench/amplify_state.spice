*------------------------------------------------------------------------------
* amplify_state.spice   static switch states and load for AC benches
*------------------------------------------------------------------------------
* amplify = 1 holds the amplify phase (phi2 high, the select of code
* asserted), 0 the sampling phase (phi1 and phi1e high, outputs shorted, load
* off, no select asserted)
.param amplify = 1
.param code    = 0
vphi1    phi1_src  0  {(1 - amplify) * vdd}
rphi1    phi1_src  phi1   50
vphi1e   phi1e_src 0  {(1 - amplify) * vdd}
rphi1e   phi1e_src phi1e  50
vphi2    phi2_src  0  {amplify * vdd}
rphi2    phi2_src  phi2   50
vup      up    0  {code > 0  ? amplify * vdd : 0}
vupb     upb   0  {code > 0  ? (1 - amplify) * vdd : vdd}
vmid     mid   0  {code == 0 ? amplify * vdd : 0}
vmidb    midb  0  {code == 0 ? (1 - amplify) * vdd : vdd}
vdown    down  0  {code < 0  ? amplify * vdd : 0}
vdownb   downb 0  {code < 0  ? (1 - amplify) * vdd : vdd}

* inputs at mid-scale
vinp     inp_src  0        dc 1.6 ac 0
rinp     inp_src  inp      50
vinn     inn_src  0        1.6
rinn     inn_src  inn      50

* summing-node bias
* The summing nodes touch only capacitors and gates in phi2, so they are
* biased through inductors that are open at loop frequencies. The sources
* behind them follow vcmi, so no second solve pass is needed, and close a
* weak DC servo around the differential output, so the operating point is
* that of a closed loop. The servo is gone above a few hertz, and the run is
* void where a summing node ends more than 5 mV from vcmi.
* Newton can stall far from that point on a singular node of the extracted
* core, so the summing nodes and outputs start near their levels.
.nodeset v(sump)=1.08 v(sumn)=1.08 v(outp)=1.6 v(outn)=1.6
esump    sumbias_p 0    vol='v(vcmi) + 0.005 * (v(outp) - v(outn))'
esumn    sumbias_n 0    vol='v(vcmi) - 0.005 * (v(outp) - v(outn))'
lsump    sumbias_p sump 1g
lsumn    sumbias_n sumn 1g

* next-stage load, on its own supply
* In a static state the next stage's early phase is phi2 itself.
vvsum    vsum_src 0        1.1
rvsum    vsum_src vsum     10
xload    outp outn vsum vcm vcm vcm vcm phi1 phi2 phi2 avdd_bench avss nextstage

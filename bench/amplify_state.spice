*------------------------------------------------------------------------------
* amplify_state.spice   static switch states and load for AC benches
*------------------------------------------------------------------------------
* amplify = 1 holds the amplify phase (phi2 high, mid selected), 0 the
* sampling phase (phi1 and phi1e high, outputs shorted, load off)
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

* inputs at mid-scale
vinp     inp_src  0        dc 1.6 ac 0
rinp     inp_src  inp      50
vinn     inn_src  0        1.6
rinn     inn_src  inn      50

* summing-node bias
* The summing nodes touch only capacitors and gates in phi2, so they are
* biased through inductors that are open at loop frequencies. With the
* inductors on vcmi itself the operating point fails to converge at
* slow_cold, so they hang from a bench source that the deck sets to the
* solved vcmi, and the run is void where the two differ by 5 mV.
vsumbias sumbias 0      1.1
lsump    sumbias sump   1g
lsumn    sumbias sumn   1g

* next-stage load, on its own supply
vvsum    vsum_src 0        1.1
rvsum    vsum_src vsum     10
xload    outp outn vsum vcm vcm vcm vcm phi1 phi2 avdd_bench avss nextstage

* loop_dm.sp   amplify-phase differential loop gain by Tian probe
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

* phi2 high, phi1 and phi1e low, mid selected
vphi1    phi1_src  0  0
rphi1    phi1_src  phi1   50
vphi1e   phi1e_src 0  0
rphi1e   phi1e_src phi1e  50
vphi2    phi2_src  0  {vdd}
rphi2    phi2_src  phi2   50
vup      up    0  0
vupb     upb   0  {vdd}
vmid     mid   0  {vdd}
vmidb    midb  0  0
vdown    down  0  0
vdownb   downb 0  {vdd}

vinp     inp_src  0        1.6
rinp     inp_src  inp      50
vinn     inn_src  0        1.6
rinn     inn_src  inn      50

*------------------------------------------------------------------------------
* stage blocks, loop broken at the OTA outputs
*------------------------------------------------------------------------------
xota     sumn   sump   outp_ota outn_ota cmfb ntail ncas1 ncas2 pcas2 pcas1 pbias avdd avss ota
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

* Tian probe, antisymmetric so that the P half sees the DM half circuit
vprobep  outp   outp_ota  dc 0 ac 1
iprobep  0      outp      dc 0 ac 0
vproben  outn   outn_ota  dc 0 ac 1 180
iproben  0      outn      dc 0 ac 0 180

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
op
let solved = v(vcmi)
alter vsumbias dc = $&solved
op
let solved = v(vcmi)
set sumbias = $&solved
alter vsumbias dc = $sumbias
op
wrdata loop_dm_op.dat v(vcmi) v(sump) v(sumn)

ac dec 40 100k 10g
let vv = v(outp)
let iv = i(vprobep)
wrdata loop_dm_vrun.dat vv iv

alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac dec 40 100k 10g
let vi = v(outp)
let ii = i(vprobep)
wrdata loop_dm_irun.dat vi ii
.endc
.end

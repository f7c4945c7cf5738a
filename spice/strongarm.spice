*------------------------------------------------------------------------------
* strongarm.spice   StrongARM comparator, differential-difference input
*------------------------------------------------------------------------------
.subckt strongarm inp inn thp thn clk q qb avdd avss

* tail
xtail   tail  clk   avss  avss  sg13_hv_nmos w=8u   l=0.6u ng=4  $ full rail on the gate, wide so the tail is no bottleneck

* input pairs
xinp    left  inp   tail  avss  sg13_hv_nmos w=4u   l=0.6u ng=2  $ 2.4 um2 holds its offset share near 5 mV
xthn    left  thn   tail  avss  sg13_hv_nmos w=4u   l=0.6u ng=2  $ equal to xinp, so the balance point is exact
xinn    right inn   tail  avss  sg13_hv_nmos w=4u   l=0.6u ng=2  $ matched to xinp
xthp    right thp   tail  avss  sg13_hv_nmos w=4u   l=0.6u ng=2  $ matched to xinp

* regeneration
xnleft  outm  outp  left  avss  sg13_hv_nmos w=4u   l=0.6u ng=1  $ latch gain against node load
xnright outp  outm  right avss  sg13_hv_nmos w=4u   l=0.6u ng=1  $ matched to xnleft
xpleft  outm  outp  avdd  avdd  sg13_hv_pmos w=4u   l=0.5u ng=1  $ latch pull-up, shortest safe length
xpright outp  outm  avdd  avdd  sg13_hv_pmos w=4u   l=0.5u ng=1  $ matched to xpleft

* precharge
xrleft  left  clk   avdd  avdd  sg13_hv_pmos w=1u   l=0.5u ng=1  $ resets the input drains within 46 ns
xrright right clk   avdd  avdd  sg13_hv_pmos w=1u   l=0.5u ng=1  $ matched to xrleft
xrom    outm  clk   avdd  avdd  sg13_hv_pmos w=1u   l=0.5u ng=1  $ resets the outputs within 46 ns
xrop    outp  clk   avdd  avdd  sg13_hv_pmos w=1u   l=0.5u ng=1  $ matched to xrom
xeq     outm  clk   outp  avdd  sg13_hv_pmos w=0.5u l=0.5u ng=1  $ equalizes outm and outp at reset, small for the clock kick

* output buffers
* The latch is driven through inverters, because its own gates on outm and
* outp load them by the stored state and gave 80 mV of hysteresis.
xbmp    set    outm  avdd  avdd  sg13_hv_pmos w=4u   l=0.5u ng=1  $ same load on outm whatever the latch holds
xbmn    set    outm  avss  avss  sg13_hv_nmos w=4u   l=0.6u ng=1  $ strong pull-down keeps the trip point low
xbpp    reset  outp  avdd  avdd  sg13_hv_pmos w=4u   l=0.5u ng=1  $ mirror of xbmp
xbpn    reset  outp  avss  avss  sg13_hv_nmos w=4u   l=0.6u ng=1  $ mirror of xbmn
xsbp    setb   set   avdd  avdd  sg13_hv_pmos w=1u   l=0.5u ng=1  $ weak, so setb rises gently at reset
xsbn    setb   set   avss  avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ drives the latch pull-up gate
xrbp    resetb reset avdd  avdd  sg13_hv_pmos w=1u   l=0.5u ng=1  $ mirror of xsbp
xrbn    resetb reset avss  avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ mirror of xsbn

* set-reset latch
* The rising edges of setb and resetb come only at reset, so their pull-ups
* are weak. A fast edge turned xhu or xhbu off abruptly and its channel
* charge lifted hold or holdb 0.3 V above avdd.
xhu     hold   setb   avdd  avdd  sg13_hv_pmos w=4u   l=0.5u ng=1  $ drives hold up as holdb falls, so both edges are fast
xhd     hold   reset  avss  avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ overpowers the keeper
xhbu    holdb  resetb avdd  avdd  sg13_hv_pmos w=4u   l=0.5u ng=1  $ mirror of xhu
xhbd    holdb  set    avss  avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ mirror of xhd

* keeper
* The stronger keeper of each pair is short rather than wide. Less gate area
* on hold and holdb lowers their kick below avss at the decision.
xkp     hold   holdb  avdd  avdd  sg13_hv_pmos w=1u   l=1u   ng=1  $ long and weak, holds the state between decisions
xkn     hold   holdb  avss  avss  sg13_hv_nmos w=1u   l=0.6u ng=1  $ shorter than xkbn, so the operating point has q low
xkbp    holdb  hold   avdd  avdd  sg13_hv_pmos w=1u   l=0.5u ng=1  $ shorter than xkp, so the operating point has q low
xkbn    holdb  hold   avss  avss  sg13_hv_nmos w=1u   l=1u   ng=1  $ long and weak, holds the state between decisions

* latch outputs
xqp     q      holdb  avdd  avdd  sg13_hv_pmos w=4u   l=0.5u ng=1  $ about 15 fF of decoder gates
xqn     q      holdb  avss  avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ about 15 fF of decoder gates
xqbp    qb     hold   avdd  avdd  sg13_hv_pmos w=4u   l=0.5u ng=1  $ mirror of xqp
xqbn    qb     hold   avss  avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ mirror of xqn

* latch node capacitors
* setb and resetb carry capacitors too. They slow the reset edges that kick
* hold and holdb, and they absorb the kick of set and reset at the decision.
* resetb lies on the path to q, so its capacitor is the smaller one.
xchold   hold   avss  cap_cmim w=3u l=3u  $ about 14 fF against the kicks of the latch drivers
xcholdb  holdb  avss  cap_cmim w=3u l=3u  $ matched to xchold
xcsetb   setb   avss  cap_cmim w=3u l=3u  $ about 14 fF, hold side, off the q path
xcresetb resetb avss  cap_cmim w=2u l=2u  $ about 6 fF, costs 0.03 ns of q fall
xcqb     qb     avss  cap_cmim w=3u l=3u  $ like the decoder load on q, unloaded qb rose 0.14 V above avdd

.ends strongarm

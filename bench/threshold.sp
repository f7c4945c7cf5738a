* threshold.sp   sub-ADC comparator thresholds by bisection
.include $ROOT/spice/strongarm.spice
.include $ROOT/spice/decoder.spice
.include $ROOT/spice/subadc.spice
.include $ROOT/bench/routes_subadc.spice

*------------------------------------------------------------------------------
* supply, ladder taps and input
*------------------------------------------------------------------------------
vsupply  supply  0      {vdd}
rsupply  supply  avdd   0.5
vdsupply dsupply 0      {dvdd}
rdsupply dsupply dvdd   0.5
vground  avss    0      0

* ladder taps as their Thevenin equivalents
vthp     thp_tap 0      1.725
rthp     thp_tap thp    1k
vthn     thn_tap 0      1.475
rthn     thn_tap thn    1k

vinp     inp_src 0      1.6
rinp     inp_src inp    50
vinn     inn_src 0      1.6
rinn     inn_src inn    50

* sampling caps of the MDAC, bench estimate
csinp    inp     0      1p
csinn    inn     0      1p

*------------------------------------------------------------------------------
* clocks
*------------------------------------------------------------------------------
* phi1e is written as a falling pulse, so the operating point of every step
* is the precharge state and the first decision is the one read. phi2 rises
* 3.5 ns after phi1e falls, as in the stage.
vphi1e   phi1e_src 0    pulse({vdd} 0 2n 0.3n 0.3n 53.2n 100n)
rphi1e   phi1e_src phi1e 50
vphi2    phi2_src 0     pulse(0 {vdd} 5.5n 0.3n 0.3n 47.2n 100n)
rphi2    phi2_src phi2  50

*------------------------------------------------------------------------------
* sub-ADC and loads
*------------------------------------------------------------------------------
xsubadc  inp inn thp thn phi1e phi2 up upb mid midb down downb dh dl dvdd avdd avss subadc

* MDAC switch gates
cup      up      0      0.2p
cupb     upb     0      0.2p
cmid     mid     0      0.2p
cmidb    midb    0      0.2p
cdown    down    0      0.2p
cdownb   downb   0      0.2p

* code pins into the back end
.include $ROOT/bench/codeload.spice

.csparam supply_level = {vdd}
.option method=gear reltol=1e-4

*------------------------------------------------------------------------------
* threshold search
*------------------------------------------------------------------------------
.control
set num_threads=1
shell rm -f threshold.txt
save v(xsubadc.qh) v(xsubadc.ql)
let failed = 0

* Each threshold is bisected over +/-128 mV around nominal in 9 steps, which
* leaves a 0.5 mV bracket. A step reads the comparator output 10 ns after
* phi1e falls. Time steps are held to 50 ps, because one mismatch sample at
* fast_cold stopped on a time step too small at inp while its latch
* resolved.
let side = 0
repeat 2
  if side = 0
    set name = high
  else
    set name = low
  end
  let nominal = 0.25 - 0.5 * side
  let lower = nominal - 0.128
  let upper = nominal + 0.128
  let lower_moved = 0
  let upper_moved = 0
  repeat 9
    let level = (lower + upper) / 2
    let positive = 1.6 + level / 2
    let negative = 1.6 - level / 2
    alter vinp dc = $&positive
    alter vinn dc = $&negative
    tran 0.5n 12n 0 0.05n
    if side = 0
      let code = v(xsubadc.qh)[length(v(xsubadc.qh)) - 1] / supply_level
    else
      let code = v(xsubadc.ql)[length(v(xsubadc.ql)) - 1] / supply_level
    end
    if code > 0.7
      let upper = level
      let upper_moved = 1
    else
      if code < 0.3
        let lower = level
        let lower_moved = 1
      else
        echo "Error: the $name comparator is undecided at $&level V"
        let failed = 1
      end
    end
    destroy all
  end
  if lower_moved = 0 | upper_moved = 0
    echo "Error: the $name threshold lies outside 128 mV of nominal"
    let failed = 1
  end
  if side = 0
    let found_high = (lower + upper) / 2
  else
    let found_low = (lower + upper) / 2
  end
  let side = side + 1
end

if failed = 0
  echo "high $&found_high 0.25" > threshold.txt
  echo "low $&found_low -0.25" >> threshold.txt
end
.endc
.end

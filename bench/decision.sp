* decision.sp   sub-ADC decision time at 1 mV overdrive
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

* The control section sets both levels. The input steps at 70 ns, inside the
* precharge that ends at the second decision.
vinp     inp_src 0      pulse(1.6 1.6 70n 1n 1n 1u 2u)
rinp     inp_src inp    50
vinn     inn_src 0      pulse(1.6 1.6 70n 1n 1n 1u 2u)
rinn     inn_src inn    50

* sampling caps of the MDAC, bench estimate
csinp    inp     0      1p
csinn    inn     0      1p

*------------------------------------------------------------------------------
* clocks
*------------------------------------------------------------------------------
* The stage clocks moved 40 ns earlier, so the first decision comes at 6.35 ns
* and a search step stays short. phi1e still falls 3.8 ns before phi2 rises,
* and the second decision follows a full 46 ns precharge.
vphi1e   phi1e_src 0    pulse({vdd} 0 6.2n 0.3n 0.3n 53.2n 100n)
rphi1e   phi1e_src phi1e 50
vphi2    phi2_src 0     pulse(0 {vdd} 10n 0.3n 0.3n 47.2n 100n)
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
* threshold search and decisions
*------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f decision.txt decision_*.dat
save v(phi1e) v(phi2) v(xsubadc.qh) v(xsubadc.ql) v(dh) v(dl) v(up) v(upb) v(mid) v(midb) v(down) v(downb)
let failed = 0

* own thresholds
* Each threshold is bisected over +/-128 mV around nominal in 11 steps, which
* leaves a 0.125 mV bracket, so the midpoint is within 0.07 mV of the
* threshold and 1 mV of overdrive lands on the intended side with margin.
* A step reads the first decision from the precharged operating point. That is
* quicker than a full period, and at typical it put the threshold within
* 0.1 mV of where it lies after a period on either side.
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
  repeat 11
    let level = (lower + upper) / 2
    let positive = 1.6 + level / 2
    let negative = 1.6 - level / 2
    alter @vinp[pulse] = [ $&positive $&positive 70n 1n 1n 1u 2u ]
    alter @vinn[pulse] = [ $&negative $&negative 70n 1n 1n 1u 2u ]
    tran 0.5n 20n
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

* decisions at 1 mV
* Each run sets the opposite decision 100 mV away at 6.35 ns, and then
* decides at 1 mV from the threshold at 106.35 ns.
if failed = 0
  echo "high $&found_high 0.25" > decision.txt
  echo "low $&found_low -0.25" >> decision.txt

  let case = 0
  repeat 4
    if case < 2
      let threshold = found_high
      set name = high
    else
      let threshold = found_low
      set name = low
    end
    if case % 2 = 0
      let sign = 1
      set datafile = decision_{$name}_plus.dat
    else
      let sign = -1
      set datafile = decision_{$name}_minus.dat
    end
    let first = threshold - 0.1 * sign
    let final = threshold + 1m * sign
    let first_positive = 1.6 + first / 2
    let first_negative = 1.6 - first / 2
    let final_positive = 1.6 + final / 2
    let final_negative = 1.6 - final / 2
    alter @vinp[pulse] = [ $&first_positive $&final_positive 70n 1n 1n 1u 2u ]
    alter @vinn[pulse] = [ $&first_negative $&final_negative 70n 1n 1n 1u 2u ]
    tran 0.1n 135n 100n 0.5n
    wrdata $datafile v(phi1e) v(phi2) v(xsubadc.qh) v(xsubadc.ql) v(dh) v(dl) v(up) v(upb) v(mid) v(midb) v(down) v(downb)
    destroy all
    let case = case + 1
  end
end
.endc
.end

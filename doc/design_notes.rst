inicasc design notes
====================

1 Design failures
-----------------

Each failure met while the stage was designed is listed with its cause and
fix. Figures are from ``signoff sim`` runs at typical unless a corner is
named.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Failure
     - Cause
     - Fix
   * - Stage operating point fails, latches start metastable
     - With phi1 low at t = 0 the summing nodes and plates have no DC path,
       so gmin and source stepping both fail.
     - The benches start phi1 and phi1e high, so every plate is driven at
       the operating point.
   * - Output CM 41 mV low in the first CMFB
     - The PMOS mirror of the CMFB load saw 0.97 V on its diode and 2.5 V on
       its output, so channel-length modulation set the current ratio.
     - The mirror is cascoded, so both drains sit at the same voltage.
   * - Sense node at 1.05 V, CMFB pair near triode
     - A diode-connected cascode takes two full Vsg from avdd.
     - A self-biased cascode with the mirror device at four times lower W/L
       than its cascode. The first attempt had the ratio the wrong way round
       and left the mirror device at 60 mV in triode (19 mV CM error).
   * - Output CM 16 to 20 mV off with the cascoded mirror
     - The sense and reference pair halves had drains 1.1 V apart, and DIBL
       gave each pair an offset.
     - A diode level shift (xshift) puts the reference drains within 30 mV
       of the sense node.
   * - Output CM 20 mV high
     - The CMFB drive diode ran at Vds = Vgs (0.79 V) while the OTA's CMFB
       devices sit at the tail voltage (0.26 V).
     - The drive device is cascoded and its drain held near the tail
       voltage by a local diode reference.
   * - CMFB phase margin 2.9 deg in phi1
     - As the review predicted (R2), with only parasitics on the outputs the
       CM loop crossed at 131 MHz, near the poles of the PMOS mirror and of
       the cmfb node.
     - Degeneration doubled to 40 kohm, the PMOS mirror shrunk to a quarter
       of its gate area, and 250 fF on each output. The margin is 52.6 deg
       in phi1 and 88 deg in phi2, 50.6 deg at fast_cold.
   * - loop_cm operating point does not converge
     - The probe node between the CMFB block and the OTA touches only gates
       and the two probe sources.
     - A 1 Tohm bench resistor to ground gives the node a conductance.
   * - .noise aborted with "ac input not found"
     - The noise input source had no AC value.
     - The input source carries ac 1.
   * - Input level read 11 mV low at the sampling instant
     - The summing switch kicks the input pins through Cs and Cf as phi1e
       falls, so the pin voltage at that instant is not the sampled value.
     - The post script reads the input 1.5 ns before phi1e falls.
   * - Summing-node step of -9.3 mV when phi1e opens
     - Channel charge of the summing switch.
     - A half-size dummy on the complement takes it back (+0.5 mV).
   * - A noise band beyond the data was silently clipped
     - The window slack of the measurement checks is relative to the axis
       span, 1 kHz on a 1 Hz to 1 GHz axis.
     - The noise integration checks each band edge against its own end of
       the data.
   * - Comparator thresholds up to 80 mV toward the previous decision
     - The NAND set-reset latch loaded outm and outp differently with its
       stored state, which gave the StrongARM hysteresis.
     - Inverter buffers on outm and outp drive the latch on both sides
       through a weak keeper, so the load no longer depends on the state.
   * - Thresholds 56 mV toward zero
     - Kickback at the clock edge dipped thp by 100 mV through the 1 kohm
       ladder tap.
     - 1 pF cap_cmim reservoirs on thp and thn inside the sub-ADC leave
       3 mV.
   * - Timestep too small at fast_cold in the threshold bench
     - The symmetric keeper had a metastable operating point with both
       latch nodes at 1.33 V, and the latch flipped in mid-transient.
     - The keeper is sized 2:1, so the latch powers up with q low.
   * - Falling edge of q 0.3 ns late
     - q fell through the series PMOS of the latch.
     - Direct pull-ups driven by the buffered complements make both edges
       about 1.06 ns.
   * - Bias dead at slow_cold, vcmi at 0.1 V and ibias at 16 V
     - Every reference branch conducts only through a replica whose gate is
       vcmi, and vcmi needs pbias, so the bias has a second operating point
       with no current anywhere.
     - Start-up devices pull pbias and pcas1 down while vcmi is below Vth
       and turn off once it is up. The first version pulled pbias alone and
       did not start, because pcas1 floated high and held the cascodes of
       the PMOS sources off.
   * - No operating point of the stage at slow_cold
     - Newton, gmin and source stepping all fail when the OTA inputs hang
       on the bias vcmi together with the capacitor array, and the
       default transient operating point (10 us, no supply ramp) leaves the
       bias unsettled.
     - The AC and noise benches bias the summing nodes from a bench source
       set to the solved vcmi in two passes, and the run is void beyond
       5 mV. The transient benches fall back to a 30 us transient operating
       point with a 2 us supply ramp. Both are solver aids in the benches,
       not circuit changes. The start-up bench, which ramps the supply from
       zero with no operating point to solve, settles to within 18 mV of the
       common-mode target at every corner, so the stage has the state that
       the solver misses.
   * - Threshold run stopped with timestep too small at fast_cold
     - One mismatch sample hit the default tolerance at the latch edge.
     - The threshold bench runs with reltol=1e-4.
   * - Stage power read 2.51 mW at typical, 0.08 mW high
     - The next-stage load's clock inverters and the ibias source drew from
       the same bench supply as the stage.
     - The bench load and ibias have a supply of their own, so the figure is
       the power at the avdd pin (2.43 mW).
   * - Loop benches lost the first probe run
     - Plots are numbered across analysis types, so ac1 named an operating
       point once the vcmi passes added op runs, and noise1 no longer held
       the noise spectrum.
     - Each probe run is written to its own file as soon as it is made, and
       the noise spectrum is taken from the plot before the integrated one.
   * - Planted CMFB fault stopped applying
     - A comment on the degeneration resistors was reworded after the patch
       was made, so its hunk no longer matched and the fault check failed
       with an error.
     - The patch is made again from the current cmfb.spice.
   * - Output common mode 46.6 mV from vcm in the worst of 20 mismatch
       samples at typical
     - The 20 uA NTAIL replica of the PMOS reference set all of PBIAS
       through 1:20, and the 40 kohm degeneration scaled every CMFB
       offset.
     - PBIAS replicas at four times the area, degeneration halved and the
       output compensation raised to 600 fF (section 2). The worst sample
       on the extracted core reads 28.9 mV.
   * - CMFB margin fell 8 to 10 deg with larger drive or mirror devices
     - Their gates load the cmfb and sense nodes, whose poles sit just
       above the phi1 crossover.
     - Both keep their first-cut sizes (section 2).
   * - Output common mode -12 mV at typical and -17 mV at fast_cold (DC)
     - The split-tail sinks sit 0.5 V higher than NTAIL on their drains,
       and DIBL made them 8 % heavy, so the CMFB devices wanted more than
       PBIAS less NTAIL leaves them.
     - Sinks trimmed from 24 to 23 um. The systematic error lies between
       -8.9 and +10.3 mV over the corners (DC).
   * - AC benches without an operating point once the PBIAS replicas grew
     - Newton failed on the bias alone, where the start-up node rests at a
       few mV between a 0.5 um pull-up and the vcmi sense device. The
       transient fallback cannot settle summing nodes that hang on 1 GH
       inductors, so loop_cm and loop_dm were void.
     - The start-up pull-up is 2 um (about 8 uA at typical). The summing-node sources
       of the AC benches follow vcmi and close a weak DC servo on the
       differential output, which replaces the two solve passes, and the AC
       benches run with reltol=1e-4. The stage bench now solves at
       slow_cold by gmin stepping as well.
   * - 600 fF compensation capacitor did not fit beside the degeneration
     - The half-cell left 13 um between the resistor and the output track.
     - The capacitor sits beyond the output track, and the avss lane runs
       on to its bottom plate.
   * - Decoder devices at up to 4.35 V at fast_cold
     - The inner nodes of the select stacks floated when phi2 fell, were
       kicked to -0.83 V and stayed there on their junctions.
     - phi2 device at the output end of each stack and the inner nodes held
       at avss while phi2 is low (section 4).
   * - LVS found the degeneration ends open with two resistor segments
     - The strap of the second sink stayed where the last of four segments
       had been.
     - The strap position follows the segment count.
   * - Model feedback factor read 0.25 at 1 kHz against 0.41 at 1 MHz
     - The ratio of summing-node to output voltage was read in the
       voltage-probe run of loop_dm, where the probe splits the output and
       the array side carries only 1 / (1 + T) of the injected volt, so the
       core's own coupling from its output set the summing node below the
       OTA pole.
     - The ratio is read in the current-probe run, where the output is one
       node. It reads 0.4061 from 1 kHz to 30 MHz (section 5).
   * - Model loop gain 80.8 dB against 76.6 dB in the amplify loop
     - The model took A0 from ota_gain (88.7 dB, the OTA alone). In the
       amplify loop the Tian loop gain at 1 kHz reads 76.6 dB and its
       dominant pole sits at about 12.6 kHz against 7.5 kHz, so the loop
       loads the OTA below its pole. The closed-loop reference gain of the
       equal Cs and Cf units agrees with the loop's figure, not with A0 x
       beta, so the model understated its finite-gain error by a third.
     - OPEN_LOOP_GAIN_DB is the loop gain at 1 kHz over beta, the same loop
       gain that sets CAP_RATIO, and ota_gain stays a printed comparison.
   * - Model step settled in 15.6 ns against 18.2 ns on the transistors
     - The model settled with 1 / (2 pi UGF) of the loop (1.80 ns), while
       the transistor step's tail falls with 2.19 ns. model_agreement reads
       both residues settled and could not see it (review U6).
     - LINEAR_TAU_NS is fitted to the tail of the transistor step, and
       model_settling holds the two within 10 % (0.48 % at typical, 0.15 %
       at slow_hot).
   * - loop_dm operating point failed, summing node 346 mV off vcmi
     - The next stage's summing switches moved from phi2 to a new phi2e
       source. In the static amplify state phi2e equals phi2, but the new
       node changed the matrix order and Newton stopped on a singular node
       of the extracted core.
     - In the static states phi2e is the phi2 net itself
       (bench/amplify_state.spice), so the AC benches solve as before.
   * - Power-down transient stopped with "timestep too small" at the pd edge
     - The start-up pull-up (2 um by 20 um) was first switched off by its
       own gate on pd, and its large gate charge moved avdd at the 0.3 ns
       edge.
     - A series PMOS (xsuen, 2 um by 0.5 um, gate on pd) above the
       pull-up, whose gate stays on avss. It drops 23 mV at 8 uA.
   * - Wake-up bench operating point singular at fast_cold
     - In power-down at -40 C some nodes of the extracted core touch only
       off devices, and both Newton and the transient fallback stopped.
     - 1e13 ohm from every node to ground in bench/wake.sp alone (under
       0.4 pA a node). 1e14 ohm still failed, and the figures at the other
       corners are unchanged with it.
   * - Start-up check let a bias in a wrong state through
     - With the start-up pull-up held off the bias settles in a wrong state
       that draws more current (0.98 to 1.56 mA), not less, so a current
       floor alone passed it.
     - The startup bench checks the supply current against a band of 0.6 to
       1.1 mA and four residues against the ideal stage, and fails the run
       otherwise. The wake-up bench catches that fault at every corner,
       while a supply ramp starts the bias even without the pull-up.
   * - Wake-up bench operating point failed again at fast_cold
     - Once the pcas2 stack gained its follower and own-well diode, more
       nodes float in power-down, and 1e13 ohm to ground no longer made the
       matrix solvable.
     - 1e12 ohm (under 4 pA a node) in bench/wake.sp. The five corners read
       the same wake-up times with it.
   * - The start-up fault went uncaught in the first CI run
     - A stage that never woke made the wake-up post script stop without a
       figure, and a run without a figure is no catch.
     - A stage still off in the last conversion of the run gives the time
       from pd falling to the end of the run, 1.2 us, as a lower bound of
       its wake-up, and the row fails on that figure.
   * - The missing-Cf fault left the model bench without a figure
     - With one Cf unit gone the dac_gain operating point failed Newton and
       every stepping method on a singular node of the extracted core, and
       the summing-node check voided the run.
     - A transient operating point was tried and does not serve, because
       the 1 GH bias inductors hold their current through the ramp and the
       summing nodes end 0.36 V off vcmi. The static states now set
       nodesets on the summing nodes (1.08 V) and the outputs (1.6 V)
       (bench/amplify_state.spice), and Newton converges with the fault.
       The AC figures are unchanged where it converged before.
   * - Self-checking model bench failed every level with unknown codes
     - Icarus 13 reads $isunknown of a concatenation of automatic task
       arguments as unknown.
     - Each code pin is tested on its own, and the bench passes.
   * - Stretch DC gain 78.7 dB at ff, 3.0 V, 85 C with bcs passives
     - The two-diode ncas1 reference fell twice as fast as vcmi with fast
       devices when hot, and left INPUT in triode.
     - ncas1 is a vcmi replica plus an rppd drop, and ncas2 steps from it
       by a Vgs difference and a smaller drop (section 3). 82.04 dB there.
   * - Comparator and decoder nodes up to 0.31 V beyond the rails at
       fast_cold
     - Steep set, reset and clock edges coupled into nodes that only weak
       keepers held.
     - Gentler reset edges, small capacitors on the latch nodes, shorter
       keepers and held decoder stacks (section 4). 3.723 V remains, against
       3.70 V.
   * - Model bench stopped on every block deck after the route includes
       were added
     - The model writes its own decks and replaces $ROOT only in their own
       lines, while bench/routes_*.spice and bench/stage_clocks.spice named
       $ROOT in their own includes, which ngspice then read from an unset
       environment variable.
     - The included files name their includes relative to their own folder.
   * - MDAC: a bottom-plate Metal4 line 0.03 um from the cf channel track
     - The bottom-plate lines of row 1 were placed before the channel tracks
       and overlapped them (the layout script's own short check).
     - The lines were moved above the channel.
   * - MDAC: three axis-device stubs unconnected (first LVS mismatch)
     - One stub hung past a 0.5 um gate strap, leaving 0.29 um of overlap,
       under the 0.30 um that a via needs.
     - Each device records its strap extents, and stubs are placed within
       them.
   * - MDAC: a Metal3 notch between two outp stubs 0.15 um apart
     - The stub placement kept clear of other nets only.
     - Stubs keep clear of all Metal3.
   * - MDAC: no room for the axis clock stubs
     - The slot stubs filled the channel.
     - The axis band has six Metal4 clock tracks of its own, joined at the
       west clock lanes.
   * - MDAC: sump to Cs 7.16 fF against sump to Cf 6.43 fF in the first
       extraction
     - The summing lane and track ran beside the Cs bottom plates only.
     - The lane and track were placed between Cs and Cf, the bottom-plate
       lines were mirrored about the centre gap, and the lane was extended
       over the Cs track. 7.717 against 7.725 fF (0.002 % of ratio error).
   * - Settling 50.8 ns at slow_hot and 51.7 ns at typical with the MDAC
       extracted, against 24.6 ns on its schematic
     - The settling bench steps the inputs by 1 V in 0.3 ns 50 ns into the
       lengthened amplify phase, while the input switches are open. The
       drawn array coupled 5.35 fF from inp to cs_p and 3.28 fF to cf_p
       (and the same on the N side) through the input switches' source and
       drain metal and the routes beside the plate tracks, and the step
       left a 4.0 mV dip at slow_hot that outlasted the 0.5 mV band past
       40 ns. With those four capacitors taken out of the extraction the
       dip vanished, and at a quarter of them it was still 1.3 mV.
     - Routing alone (gates between the input and plate stubs, avss guards
       between slots, an avss shield in the channel) reached 3.1 fF a side
       and still left 1.60 mV. Each switch's own Metal1 keeps about 1.3 fF,
       so lines carrying the opposite input run along the west ends of the
       cs and cf tracks, and the differential coupling is now 0.17 fF to cs
       and 0.10 fF to cf and out. The dip is 0.041 mV, and settling 24.97 ns
       at slow_hot. A 20 % mismatch of that cancellation in silicon would
       bring back about 0.3 mV for the bench's step, which is a hundred
       times steeper than a full-scale input at 5 MHz.
   * - MDAC: the cf track ran into the cs plate line
     - An extra track at 0.9 um pitch pushed the cf track over (the layout
       script's short check).
     - The track pitch went to 0.85 um.
   * - MDAC: a plate stub beside the next slot's input stub (0.87 fF)
     - Every slot was ordered outer stub, gates, plate stub.
     - Only the input slots are reordered.
   * - MDAC: the first cross lanes were unequal (cs 1.503 against 1.547 fF,
       inn to phi2b 1.3 fF)
     - They lay east of the west lanes, next to the clock lanes.
     - They were moved to the west edge.
   * - Code pins 0.24 V above dvdd at fast_cold (1.555 V on a 1.32 V
       supply, on a thin-oxide standard-cell input)
     - The first design drove each pin from one gate on dvdd whose inputs
       swing to avdd, and their 3.6 V edges kicked the pin through the
       drivers' gate capacitance (``make stress``).
     - Two inverters on dvdd, the second with dvdd alone on its gates. The
       code pins then settle within 4.60 ns of phi1e falling at slow_hot.
   * - MDAC clock complements up to 0.40 V beyond avdd (phi1eb 3.915 V at
       fast_cold and 3.996 V at ff, 3.6 V, 85 C)
     - Each complement ran beside its own clock in the first drawing
       (phi1eb to phi1e 18.6 fF, phi1b to phi1 22.6 fF, phi2b to phi2
       19.2 fF), and a 0.3 ns clock edge dragged the weakly driven node past
       the rail before its inverter answered (``make stress``).
     - avss shields between every clock and its complement in the switch
       slots, the channel and the axis band, and phi1eb on its own axis row.
       Each pair is at most 2.1 fF, and the highest MDAC device reads
       3.661 V at fast_cold and 3.673 V at ff, 3.6 V, 85 C.
   * - Threshold run voided at fast_cold, sample 20, by "time step too
       small" at inp
     - With the route estimates and the code-pin loads in the deck, the
       first bisection step of that sample collapsed its time step while the
       latch resolved, 1 ns after the comparator clock rose. ngspice went on
       and wrote the same thresholds, but signoff voids a run on any error.
     - The bisection steps are held to 50 ps (bench/threshold.sp). The
       copied run then completes without error and finds the same two
       thresholds.
   * - Bias: layout script stopped with a type error
     - db.Trans.R90 is a transformation, not a rotation code.
     - The rotation is given as db.Trans(rotation, x, y).
   * - Bias: no free height for a capacitor strip
     - The search counted every Metal4 track as blocking across the whole
       cell width.
     - Only tracks that reach into the strip's own x range are counted.
   * - Code pins dip 0.25 V below avss as they rise (fast_cold, -0.20 V at
       slow_cold), and overshoot dvdd by 0.10 V as they fall
     - The first dvdd inverter (NMOS 1 um with the full avdd on its gate)
       pulled its output down 1.3 V in 0.1 ns, and that edge coupled
       through the gate-drain overlap of the output inverter into the
       lightly loaded pin before the output inverter answered. The PMOS of
       the first inverter did the same on the other edge. A 25 fF capacitor
       on each pin only took the dip to -0.08 V.
     - The first inverter's NMOS is 0.3/3 um, a slow pull-down against the
       full avdd on its gate. With the decoder extracted, the decision bench's runs at
       fast_cold (a transition each way) keep the pins within 1.366 and
       -0.029 V, and ``make stress`` gives the figures of section 4.
   * - Code pins 15.2 ns after phi1e falls at slow_cold and slow_hot with
       the decoder extracted, against 4.6 ns before
     - The first fix made both first-inverter devices weak (NMOS 0.3/6 um,
       PMOS 1/0.5 um). On the schematic the pins settled within 6.9 ns, but
       the extracted dhb and dlb carry about 20 fF of wiring, and the PMOS
       has only dvdd on its gate.
     - PMOS 2/0.5 um and NMOS 0.3/3 um. Upsizing the logic ahead of them
       gained 0.2 ns and was not kept. The code pins settle within 10.26 ns
       at slow_hot (decision bench, five corners, every block extracted).
   * - Decoder: first rows 74.7 x 92.6 um
     - NMOS and PMOS were grouped in rows of their own type, so nearly every
       net left its row and took a lane.
     - Rows by chain (clock and logic, up, mid, down, code pins), NMOS and
       PMOS side by side in each, keep each chain's inner nets in its row.
       The cell is 59.1 x 77.4 um.
   * - Decoder: a row of NMOS and PMOS could not be drawn
     - The row primitive took the tie type of the whole row from its first
       device.
     - layout/sheet.py groups a row by model and bulk net, and each group
       takes its own tie. Single-model rows draw as before (the bias GDS is
       unchanged).
   * - Decoder: drain strap of the 0.3 um code-pin NMOS 0.22 um from its
       gate strap
     - The drain strap sits at the middle of the finger, and a finger under
       0.34 um puts it within the Metal2 spacing of the gate strap above.
     - The strap moves down into the active area for such fingers only.
   * - Decoder, first drawing: 50 decoder devices above 3.70 V at fast_cold,
       highest 3.877 V (qlb), against 3.729 V on the schematic
       (``make stress``)
     - Each row's nets ran on neighbouring Metal4 tracks 0.3 um apart, and
       the lanes in port and name order put complements side by side. The
       extraction gave 19.9 fF from phi2b to qhb, 17.0, 14.5 and 13.0 fF
       between down, mid and up and their complements, and 10.0 fF from ql
       to qlb, the input and output of one inverter, so a 3.6 V edge kicked
       its neighbour beyond the rail.
     - An avss line between every two tracks and every two lanes. The
       largest coupling between two signal nets is now 4.9 fF (dla to dlb,
       along the gate of the 6 um code-pin NMOS), and the cell grows to
       71.0 x 107.4 um.
   * - Decoder configuration: DRC M1.d (Metal1 area under 0.09 um2) at the
       drains of the two 0.3 um code-pin NMOS, in the clean-clone run of
       a35df3f
     - The drain pad of the row primitive is 0.26 x 0.3 um, and on a 0.3 um
       finger the PCell's own Metal1 adds too little to reach the minimum
       area.
     - The pad widens to 0.32 um for fingers under 0.34 um only
       (layout/sheet.py), so the bias and decoder rows of wider devices draw
       as before. signoff/decoder.toml then passes DRC.
   * - make check on a clean clone: the build of the swapped-code-pins
       fault stopped with FileNotFoundError on /tmp/via_stack_code_pre.py
     - The kit's PCell library writes each preprocessed module to the
       temporary folder under a fixed name and removes it after loading.
       The fault's drawing ran beside a block configuration's drawing, and
       one removed the other's file.
     - Each drawing (``make layout-CELL``) runs with a temporary folder of
       its own. Three drawings at once then complete.
   * - Comparator, first drawing: decision at 1 mV took 3.37 ns at typical
       and 4.92 ns at slow_hot, and at slow_cold and fast_cold the decision
       1 mV above the threshold went the wrong way after a period of the
       opposite decision
     - The first drawing ran every net of a row on a Metal4 track across
       the whole row and crossed the axis on a bus of ten tracks. outm and
       outp carried 67 fF each with 23 fF between them, and each buffer's
       input saw 6.2 fF to its own output (set, reset), so the latch
       regenerated slowly and the set-reset latch flipping during a slow
       decision kicked it back.
     - A compact drawing, 19.1 x 33.6 um against 64.4 x 72.8 um: the latch
       devices placed by hand about the axis, each inverter pair on one
       poly column, outm and outp crossing the axis once on short Metal2
       stubs, set and reset crossing on Metal4 away from them, the MIM
       capacitors above the hold rows. outm and outp now carry 5.3 fF each
       with 0.99 fF between them, left and right 9.1 fF, and the decision
       bench reads 1.21 to 2.38 ns over the five corners.
   * - Comparator, first drawing: thresholds +210.7 and -287.4 mV against
       +/-246.8 mV on the schematic
     - The equalizer xeq, drawn as a row device, put its outp strap between
       its source and gate straps (about 1 fF more clk on outp than on
       outm), and the input row's tracks stopped at their own net, which
       left about 1 fF between left and right on one side only.
     - xeq centred on the axis with equal pads, and every input track
       spanning the row. The thresholds read +250.2 and -246.8 mV. The
       compact drawing keeps the input units in common centroid and puts
       left and right 0.6 um apart between avss shields, each drain facing
       a drain of the other net (9.10 against 9.12 fF).
   * - Comparator: pSD.b at 19 places
     - Each PMOS PCell draws its own pSD 0.18 um past its active area, so
       PMOS 0.4 um apart left 0.04 um gaps.
     - Gaps under the rule are closed, as the thick-oxide gaps are.
   * - Comparator: Via1 off grid at 4 places, Metal1 and Metal5 notches
     - A via centred in a 0.41 um strap fell 2.5 nm off the grid, and two
       pads of one net sat 0.13 um from each other without merging.
     - Vias snap to the 5 nm grid, the hold capacitor's via stack sits on
       the keeper's strap, and the Metal5 strap reaches the plate edge.
   * - Comparator: TopMetal1 tab 0.63 um wide on the 2 um capacitor
     - The tab stopped halfway across the plate.
     - The tab covers the plate.

2 Output common mode over mismatch
----------------------------------

The first-cut stage at typical gave 3.6 to 46.6 mV of output common-mode
error over the 20 fixed-seed samples of output_cm_mismatch (schematic,
``signoff sim signoff/inicasc.toml stage --corner typical`` on the first-cut
netlists). The budget for the drawn core is a systematic error of at most
10 mV and a sigma of at most 9 mV, because extraction splits devices and
the fixed seeds then give new draws.

Contributors were ranked with ``make cm-rank`` (bench/cm_rank.py). It solves
the DC operating point of the core and the bias with the differential loop
closed by 10 Mohm dividers, for 20 seeds, with mismatch switched off
(mm_ok=0) on every device outside one group. The table gives the sigma of
the DC output common mode for the first cut (the same method on its
netlists) and for the final design.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Device group
     - First cut (mV)
     - Final (mV)
   * - bias replicas (NTAIL replica xpsnkt, PBIAS replica xprefb and their cascodes)
     - 16.4
     - 5.1
   * - CMFB split-tail sinks
     - 10.3
     - 5.6
   * - CMFB drive against the OTA's CMFB devices
     - 8.3
     - 4.9
   * - CMFB PMOS mirror
     - 7.5
     - 4.4
   * - NTAIL and PBIAS
     - 3.4
     - 2.1
   * - CMFB pairs and degeneration
     - 1.5
     - 1.6
   * - every device
     - 22.8
     - 11.7

Within the bias group the NTAIL replica of the PMOS reference (xpsnkt) gave
12.3 mV alone and the PBIAS replica (xprefb) 4.8 mV, because a 20 uA
replica sets all 400 uA of PBIAS. The errors of the bias group and of the
drive act as a current imbalance in the OTA and divide by the CMFB
transconductance. The sink and mirror errors act at the CMFB input and
scale with the degeneration resistance.

The attempts are listed below with the worst CMFB phase margin on the
schematic (fast_cold, loop_cm with ``--schematic``) and the DC sigma of
every device from cm_rank.

.. list-table::
   :header-rows: 1
   :widths: 8 44 16 16 16

   * - Step
     - Change
     - CMFB margin
     - DC sigma
     - Kept
   * - 0
     - first cut (40 kohm, 250 fF)
     - 53.8 deg
     - 22.8 mV
     - base
   * - 1
     - PBIAS replicas 4 x (80 uA), degeneration 20 kohm, 500 fF
     - 45.9 deg
     - 11.7 mV
     - no, margin
   * - 2
     - as 1 with 30 kohm and 400 fF
     - 52.1 deg
     - 16.0 mV
     - no, spread
   * - 3
     - as 2 with the drive and CMFB devices at 0.9 um, area 2.25 x
     - 41.6 deg
     - 15.3 mV
     - no, margin
   * - 4
     - as 2 with the sense mirror at 0.75 um, area 2.25 x
     - 43.9 deg
     - 14.8 mV
     - no, margin and a 13 mV shift
   * - 5
     - as 1 with 600 fF
     - 50.0 deg
     - 11.7 mV
     - yes

Larger drive and mirror devices load the cmfb and sense nodes, whose poles
sit just above the phi1 crossover, so every step that enlarged them lost
8 to 10 deg. A lower degeneration divides every contributor, and the
larger output capacitance brings the phi1 crossover back. The amplify
phase pays with about a quarter of its bandwidth (settling at slow_hot
22.6 to 24.6 ns on the schematic). The sinks were trimmed from 24 to 23 um,
because their drains sit 0.5 V above NTAIL's and DIBL made them 8 % heavy,
which had left a systematic error of -12 mV at typical and -17 mV at
fast_cold (DC). The systematic error after the trim lies between -8.9 and
+10.3 mV over the four corners (DC).

On the stage bench at typical over the 20 samples, the final design gives
the figures below. The schematic run is ``signoff sim
signoff/inicasc.toml stage --corner typical --schematic``, and the extracted
run is the output_cm_mismatch row of ``signoff run signoff/inicasc.toml``
in the clean-clone CI run of commit 66cfad0.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Schematic
     - Extracted core
   * - worst output common-mode error (row figure)
     - 27.6 mV
     - 28.9 mV
   * - signed common-mode offset, nominal run
     - -4.7 mV
     - -4.6 mV
   * - signed common-mode offset over the samples, mean and sigma
     - sigma 12.1 mV (mean not computed)
     - -5.2 mV, 11.3 mV
   * - residue offset at the input over the samples, sigma
     - 3.0 mV
     - 2.0 mV

The sigma budget of 9 mV is not met. The row is met with 21 mV to spare, and
a sigma below 9 mV would need larger mirror, drive and sink devices, each of
which costs the CMFB loop more phase margin than the specification's 45 deg
leaves at fast_cold. The systematic error meets its 10 mV budget at
typical (-4.6 mV) but reads -15.5 mV at fast_cold, where output_cm holds it
(17.6 mV against 50 mV).


3 Crossings
-----------

The shortest bench of each block was run once, outside CI, at the crossings
that the specification's ranges allow. The cases are corners of
bench/crossings.toml, which is kept out of signoff/ so that ``make check`` does
not run it. Its rows hold the specification's limits at the four cases. The
threshold bench holds the sub-ADC alone, so its figures are schematic. Every
other bench simulates the extracted OTA and CMFB core with the bias, MDAC,
comparators and decoder as schematics.

The four cases are given below with the reason for each choice.

.. list-table::
   :header-rows: 1
   :widths: 15 9 9 11 9 47

   * - Case
     - Process
     - Supply
     - Temp.
     - Passives
     - Choice
   * - slow_cold
     - ss
     - 3.0 V
     - -40 C
     - wcs
     - Slow and cold. This is the locked slow_cold corner, so its figures
       repeat that corner's on the same netlist.
   * - fast_hot_low
     - ff
     - 3.0 V
     - 85 C
     - bcs
     - Fast and hot at the low supply.
   * - slow_bcs
     - ss
     - 3.0 V
     - -40 C
     - bcs
     - Slow transistors against fast passives. The smaller bcs capacitors and
       rppd degeneration raise the crossing of both loops towards their
       other poles, and ss devices have their highest gm at -40 C and their
       least headroom at 3.0 V. The case is slow_cold with the passives
       swapped.
   * - fast_wcs
     - ff
     - 3.6 V
     - -40 C
     - wcs
     - Fast transistors against slow passives. The larger wcs rppd
       degeneration lowers the CMFB loop gain, and the output common-mode
       error of the locked corners is largest at fast_cold. The case is
       fast_cold with the passives swapped.

The crossings were first run before the decoder's inner-node fix (section
4) and the bias change below, and were run again on the design of commit
1474c6d with the two commands below, three ngspice runs at a time. The
ota_gain, loop_cm and loop_dm runs were made before the last comparator
change, which none of them simulates. Each run's deck, log and post output
are in build/cross_a/spec/BENCH/CASE and build/cross_b/spec/BENCH/CASE.

.. code-block:: sh

   signoff sim bench/crossings.toml ota_gain loop_cm loop_dm --samples 0 -j 3 \
       --out build/cross_a
   signoff sim bench/crossings.toml stage settle startup threshold --samples 0 \
       -j 3 --out build/cross_b

The figures that carry a limit are given below against it.

.. list-table::
   :header-rows: 1
   :widths: 13 10 17 12 10 11 10 10 7

   * - Block
     - Bench
     - Figure
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
     - State
   * - OTA and bias
     - ota_gain
     - gain_db
     - at least 80 dB (stretch)
     - 91.33
     - 82.04
     - 87.96
     - 92.09
     - met
   * - CMFB loop
     - loop_cm
     - pm_deg
     - at least 45 deg
     - 60.45
     - 46.36
     - 51.44
     - 60.51
     - met
   * - Amplify loop
     - loop_dm
     - pm_deg
     - at least 60 deg
     - 93.16
     - 92.16
     - 91.64
     - 90.67
     - met
   * - Bias start-up
     - startup
     - cm_error_mv
     - at most 50 mV
     - 11.58
     - 3.230
     - 11.67
     - 8.831
     - met
   * - Comparators
     - threshold
     - error_mv
     - at most 100 mV
     - 2.686
     - 4.150
     - 3.662
     - 2.686
     - met
   * - MDAC and stage
     - stage
     - residue_error_lsb
     - at most 1 LSB
     - 0.0483
     - 0.0903
     - 0.0630
     - 0.0785
     - met
   * - MDAC and stage
     - stage
     - gain_error_pct
     - at most 0.15 %
     - 0.0164
     - 0.0317
     - 0.0218
     - 0.0214
     - met
   * - MDAC and stage
     - stage
     - cm_error_mv
     - at most 50 mV
     - 11.67
     - 7.493
     - 11.78
     - 16.49
     - met
   * - Settling
     - settle
     - t_settle_ns
     - at most 40 ns
     - 18.92
     - 20.15
     - 16.80
     - 15.91
     - met

The same runs print the figures below, which have no limit at these cases.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (bench)
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - CMFB margin in phi1 / phi2 (loop_cm)
     - 60.5 / 84.8 deg
     - 46.4 / 75.5 deg
     - 51.4 / 79.9 deg
     - 60.5 / 82.2 deg
   * - CMFB unity-gain frequency in phi1 / phi2 (loop_cm)
     - 57 / 26 MHz
     - 70 / 34 MHz
     - 75 / 35 MHz
     - 60 / 27 MHz
   * - Amplify-phase loop unity-gain frequency (loop_dm)
     - 98 MHz
     - 81 MHz
     - 105 MHz
     - 96 MHz
   * - Differential output at the start of phi2, worse polarity (settle)
     - 60.1 mV
     - 40.9 mV
     - 55.3 mV
     - 22.5 mV
   * - Supply power at the avdd pin (stage)
     - 2.45 mW
     - 2.44 mW
     - 2.45 mW
     - 3.02 mW

Every binding row is met at every case, and so is the stretch row dc_gain,
lowest at fast_hot_low with 82.04 dB. The threshold figures are the
systematic error of nominal devices, because no mismatch sample was run at
the crossings. The noise and share benches were not run at the crossings,
and the power limit applies at typical only.

The first crossing run missed the stretch row dc_gain at fast_hot_low, with
78.69 dB against 80 dB. An operating-point print of the schematic OTA in
the ota_gain circuit, from a one-off deck that is not kept, gave the same
78.69 dB and showed the cause. The ncas1 level was two stacked diode drops
and vcmi one, so as Vth falls with ff devices at 85 C, ncas1 fell to 1.29 V
(1.57 V at slow_hot) while vcmi fell only to 1.04 V (1.15 V). INPUT was left
with a Vds of 0.171 V against its Vdsat of 0.182 V, and its output
conductance rose from 87 uS to 244 uS. NCAS1 kept only 17 to 33 mV above its
saturation voltage at every corner and NCAS2 as little as 67 mV of spare
with an output at 1.10 V, so ncas1 could not simply be raised. With ncas1
and ncas2 shifted by fixed offsets in a one-off deck at fast_hot_low, ncas1
alone reached at most 79.2 dB (at +30 to +40 mV), while ncas2 raised by
50 mV alone gave 81.3 dB.

Three attempts on the bias were made, each run with the ota_gain bench at
fast_hot_low (``signoff sim bench/crossings.toml ota_gain --corner
fast_hot_low --samples 0``) and at the four locked corners (``signoff sim
signoff/inicasc.toml ota_gain``), extracted core. The margins are Vds less
Vdsat of INPUT and NCAS1, and the spare of NCAS2 with an output at 1.10 V,
from schematic operating points at the same corners.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - gain_db, and margins INPUT / NCAS1 / NCAS2 (mV)
     - fast_hot_low
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - Two-diode ncas1 and ncas2 stacks (before)
     - 78.69, -11 / 32 / 183
     - 88.69, 155 / 24 / 124
     - 85.53, 112 / 17 / 70
     - 89.92, 329 / 19 / 67
     - 91.07, 200 / 33 / 180
   * - 1: ncas1 a vcmi replica plus 0.31 V on rppd, ncas2 unchanged
     - 79.17, 10 / 9 / 183
     - 90.68, 61 / 123 / 124
     - 86.65, 57 / 75 / 70
     - 96.05, 111 / 246 / 67
     - 93.57, 66 / 173 / 180
   * - 2: as 1 with 0.33 V, and ncas2 a vcmi replica plus an rppd drop
     - 81.10, 26 / 16 / 161
     - 88.95, 76 / 65 / 167
     - 87.41, 75 / 71 / 55
     - 94.16, 125 / 116 / 182
     - 90.13, 77 / 61 / 280
   * - 3: as 2 for ncas1, ncas2 a follower of ncas1 plus a Vgs difference
       and 0.11 V on rppd (kept)
     - 82.04, 26 / 28 / 149
     - 87.85, 75 / 48 / 184
     - 86.32, 74 / 51 / 75
     - 91.33, 123 / 59 / 240
     - 88.97, 76 / 45 / 296

Attempt 1 made every locked corner better, but the unchanged ncas2 then
squeezed NCAS1 at fast_hot_low. In attempt 2 the two resistor drops moved
the wrong way with the passive corners, since bcs shrinks them at
fast_hot_low and wcs grows them at slow_hot, and the NCAS2 spare at slow_hot
fell to 55 mV. In attempt 3 the step from ncas1 to ncas2 is mostly a Vgs
difference between a follower at 0.5 uA/um and a diode at 5 uA/um, which
follows temperature more than process, so every spare stays at or above the
smallest one before the change. The new branch draws 40 uA from its own
sink. With attempt 3 the stage at slow_cold read 0.0485 LSB, 0.0164 % and
11.66 mV, settling at slow_hot 24.84 ns, the loop margins at fast_cold
89.40 and 51.43 deg, the CMFB margin at fast_hot_low 46.36 deg, and
start-up at slow_cold 11.58 mV, each within its limit.

The CMFB margin at fast_hot_low is 46.36 deg, 1.4 deg above its limit, in
the phi1 state. The slow_cold and slow_bcs cases differ only in their
passives, and the bcs passives take 9.0 deg off the phi1 margin there (60.45
to 51.44 deg). The fast_hot_low case has the same bcs passives with ff
devices at 85 C.

4 Device stress
---------------

The sg13_hv devices are rated for 3.3 V, and their Vgs limit holds only at
L of at least 0.6 um (NMOS) and 0.5 um (PMOS). The deck bench/stress.sp
runs the whole stage on its schematics at fast_cold (ff, 3.6 V, -40 C, bcs
passives), a corner that bench/crossings.toml holds for this run alone.
Every level ramps with avdd from zero over 1 us, the input rests at
mid-scale until 2.06 us, and it then takes +1 V and -1 V in turn for eight
periods, to 2.9 us. The post script reads the drain, gate, source and bulk
nets of every MOS device under xdut from the run's netlist, and prints the
peak magnitude of each device's Vgs, Vgd and Vds over the whole run. The
next-stage load is outside the IP and is not counted. The run took
4 minutes. The figures below are from the run after the decoder fix, made
by the command below (``make stress`` writes to build/stress instead).

.. code-block:: sh

   signoff sim bench/crossings.toml stress --corner fast_cold --schematic \
       --out build/stress2

Of the 215 devices, 119 exceed 3.3 V and the highest peak is 3.91 V. Every
one of the 119 is at its rated length or longer, so no gate above 3.3 V sits
on a short device (gate_short_l_count is 0). The OTA core, CMFB and bias
stay at or below 2.70 V, apart from the start-up pull-up xbias.xsupull, and
the MDAC switches at or below 3.12 V. The first run, before the decoder
fix, found a third class: the inner nodes of the decoder's select stacks
floated when phi2 fell, were kicked to -0.83 V and held there by their
junctions for up to 150 ns, which put up to 4.35 V across xdownan. Each
select stack now has its phi2 device at the output end and every inner node
held at avss while phi2 is low, and the dl stack's inner node is held while
xdlan is off. The decoder now peaks at 3.76 V. The devices above 3.3 V fall
into the two classes below.

.. list-table::
   :header-rows: 1
   :widths: 7 9 14 70

   * - Class
     - Devices
     - Peak
     - Reason or fix
   * - A
     - 68
     - 3.60 to 3.70 V
     - MDAC clock inverters, most decoder gates and select drivers, the
       comparator's tail, reset and regenerative devices and buffer
       pull-ups, and the start-up pull-up xbias.xsupull (L = 20 um). Each
       carries the 3.6 V rail plus at most 0.1 V of switching overshoot,
       at its rated length or longer. The kit's VGS maximum is 3.3 V, so
       these exceed it at 3.6 V (see the end of this section).
   * - B
     - 51
     - 3.70 to 3.91 V
     - Comparator keepers, set-reset latch, buffers, output inverters and
       outm and outp reset devices, and in the decoder the decision
       inverters, the dl drivers and the new inner-node pull-downs. Their
       nodes are kicked beyond the rails by up to 0.31 V for under 1 ns at
       each reset and decision. The largest kick is on hold and holdb. At
       the reset edge setb rises in 0.2 ns and couples through the
       gate-drain capacitance of xhu into hold, which only the weak keeper
       holds, so hold reaches 3.91 V. This is beyond what the review
       accepted for the 3.6 V corner, and it stays open in signoff/pending
       (stress_overshoot). The fix is to soften the edges that kick these
       nodes (setb and resetb into hold and holdb, clk into outm and outp
       through xrom and xrop) or to add capacitance on the kicked nodes,
       and then to run the stress bench again.

Attempts on the class B overshoot were made after that run. Each was first
tried on a short fast_cold deck of the sub-ADC alone (not kept), then run
with the stress bench at fast_cold and the threshold bench at typical and
slow_hot (``signoff sim signoff/inicasc.toml threshold --corner
typical,slow_hot --samples 0``). The bound aimed at is that of class A,
3.70 V.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 20 16

   * - Change
     - Above 3.3 V
     - Above 3.70 V
     - Highest peak
     - Threshold error typical / slow_hot
   * - none (run above)
     - 119 of 215
     - 51
     - 3.913 V, xhigh.xkbn
     - 3.66 / 3.17 mV
   * - 1: xsbp and xrbp from 4 to 1 um, so setb and resetb rise gently at
       reset, and 14 fF of cap_cmim on hold and on holdb
     - 119 of 215
     - 48
     - 3.780 V, xhigh.xbpn (outp kicked at reset)
     - 3.66 / 3.17 mV
   * - 2: as 1, plus the equalizer xeq between outm and outp at reset, the
       decoder's inner-node pull-downs from 1 to 2 um, and the dl stack
       with its qlb device at the output end
     - 121 of 217
     - 31
     - 3.783 V, xdecode.xdlap and xdlbp (dl dips below avss)
     - 3.66 / 3.17 mV
   * - 3: as 2, plus 14 fF on setb and 6 fF on resetb, xqlbn from 3 to
       1 um so that qlb falls slowly, and the dh driver widened to win the
       time back
     - 121 of 217
     - 20
     - 3.732 V, xdecode.xdlbp and xdlap (dl below avss)
     - 3.66 / 3.17 mV
   * - 4: as 3, with the stronger keeper of each pair short (1 um by
       0.6 or 0.5 um) instead of wide, 14 fF on qb, and xdlk from 1 to 4 um
       so that the dl stack drains to avss as it turns off (kept)
     - 121 of 217
     - 19
     - 3.723 V, xdecode.xdlbn (dl overshoots avdd as it rises)
     - 3.66 / 3.17 mV

Every remaining peak comes from a steep edge that couples into a weakly held
node, and each cure moved the kick or cost decision time. Weaker setb and
resetb pull-ups remove most of the reset kick on hold and holdb, but the
node then takes the Miller kick of set and reset at the decision (3.87 V
with 1 um on both sides). Capacitance on hold and holdb slows the decision
(24 fF cost 0.13 ns, 54 fF 0.28 ns) for a 30 to 50 % smaller kick. The kick
on setb and resetb at the decision (3.74 V) can only be softened on the q
path. Each attempt's variants were tried on the short deck first, and a
variant was dropped where the code pins passed 2.0 ns after phi1e falls at
slow_hot with 10 mV overdrive (for example xhu and xhbu at 3 um, which gave
3.719 V and 2.03 ns). With attempt 4 the comparator decides 1.01 to 1.53 ns
after phi1e falls (1.04 to 1.48 ns before the attempts) and the code pins
follow at 1.58 to 1.99 ns (1.47 to 1.95 ns before), from a one-off deck
that is not kept. Those decision times are superseded by the decision bench
(bench/decision.sp), which times the code pins at 1 mV of overdrive on the
unchanged comparator and decoder and reads 2.64 ns at slow_hot, its worst
corner, in the decision_time row. The stage at slow_hot read 0.0631 LSB after each attempt,
and the threshold row over 20 samples at slow_hot 35.9 mV after attempt 2.

The 19 devices left above 3.70 V reach 3.702 to 3.723 V. The dl output
overshoots avdd by about 0.17 V as it rises, which shows across xdlbn now
that dl_s1 is held at avss. hold and holdb dip about 0.12 V below avss at
the decision, because xhu and xhbu draw channel charge from them as set and
reset move, and only the weak keeper holds them back. Larger xhu and xhbu
cure the dip but cost the code pins their 2.0 ns, so about 0.05 ns would
first have to be won in the decoder's dh path. Against the attempts'
aim of 3.70 V the overshoot stays open in signoff/pending (stress_overshoot)
with its best figure, 3.723 V. Every device keeps its rated length, and no
peak lasts longer than 1 ns.

The keeper asymmetry sets q low at the operating point. After a supply ramp
from zero a comparator can come up with q high, as it could before the
attempts. The first clocked decision sets it, and the start-up bench, which
ramps every level from zero with the clocks running, meets its row at every
corner.

The run after attempt 4 (``signoff sim bench/crossings.toml stress
--corner fast_cold --schematic --out build/stress_final``) finds 121 of 217
devices above 3.3 V, 19 of them above 3.70 V, and its highest peak is
3.723 V. Every device above 3.3 V in that run is listed below with its L,
its three peaks and its class (B above 3.70 V, A up to it). The rows are the
over lines of the post script's output (post.log of the run), worst first,
with the xdut prefix dropped.

.. csv-table::
   :header: "Device", "L (um)", "Vgs peak (V)", "Vgd peak (V)", "Vds peak (V)", "Class"
   :widths: 40, 10, 12, 12, 12, 8

   xsubadc.xdecode.xdlbn, 0.60, 3.678, 3.679, 3.723, B
   xsubadc.xhigh.xhbu, 0.50, 3.694, 3.701, 3.718, B
   xsubadc.xhigh.xkbp, 0.50, 3.690, 3.704, 3.718, B
   xsubadc.xhigh.xkp, 1.00, 3.718, 3.704, 3.690, B
   xsubadc.xhigh.xqp, 0.50, 3.718, 3.709, 3.656, B
   xsubadc.xhigh.xqbn, 0.60, 3.699, 3.699, 3.717, B
   xsubadc.xlow.xhbu, 0.50, 3.695, 3.700, 3.716, B
   xsubadc.xlow.xkbp, 0.50, 3.691, 3.703, 3.716, B
   xsubadc.xlow.xkp, 1.00, 3.716, 3.703, 3.691, B
   xsubadc.xlow.xqp, 0.50, 3.716, 3.711, 3.661, B
   xsubadc.xlow.xqbn, 0.60, 3.700, 3.700, 3.715, B
   xsubadc.xdecode.xqlbn, 0.60, 3.713, 3.697, 3.697, B
   xsubadc.xlow.xqn, 0.60, 3.697, 3.711, 3.713, B
   xsubadc.xhigh.xqn, 0.60, 3.698, 3.709, 3.680, B
   xsubadc.xhigh.xkbn, 1.00, 3.699, 3.704, 3.698, B
   xsubadc.xhigh.xkn, 0.60, 3.698, 3.704, 3.699, B
   xsubadc.xlow.xkbn, 1.00, 3.700, 3.703, 3.697, B
   xsubadc.xlow.xkn, 0.60, 3.697, 3.703, 3.700, B
   xsubadc.xhigh.xrbn, 0.60, 3.664, 3.668, 3.703, B
   xsubadc.xlow.xhd, 0.60, 3.667, 3.699, 3.700, A
   xsubadc.xlow.xqbp, 0.50, 3.691, 3.700, 3.673, A
   xsubadc.xhigh.xhd, 0.60, 3.664, 3.698, 3.699, A
   xsubadc.xhigh.xqbp, 0.50, 3.690, 3.699, 3.674, A
   xsubadc.xhigh.xhbd, 0.60, 3.667, 3.697, 3.698, A
   xsubadc.xlow.xrbn, 0.60, 3.667, 3.666, 3.698, A
   xsubadc.xdecode.xmidan, 0.60, 3.698, 3.698, 2.686, A
   xsubadc.xlow.xhbd, 0.60, 3.663, 3.697, 3.697, A
   xsubadc.xdecode.xqlbp, 0.50, 3.661, 3.697, 3.686, A
   xsubadc.xdecode.xdownan, 0.60, 3.695, 3.695, 2.957, A
   xsubadc.xlow.xrbp, 0.50, 3.668, 3.666, 3.695, A
   xsubadc.xhigh.xrbp, 0.50, 3.674, 3.668, 3.694, A
   xsubadc.xdecode.xdhn, 0.60, 3.667, 3.666, 3.692, A
   xsubadc.xlow.xhu, 0.50, 3.688, 3.689, 3.691, A
   xsubadc.xhigh.xhu, 0.50, 3.689, 3.688, 3.690, A
   xsubadc.xdecode.xdlap, 0.50, 3.657, 3.650, 3.690, A
   xsubadc.xdecode.xdlbp, 0.50, 3.686, 3.679, 3.690, A
   xsubadc.xhigh.xsbp, 0.50, 3.668, 3.665, 3.689, A
   xsubadc.xlow.xsbp, 0.50, 3.674, 3.669, 3.688, A
   xsubadc.xdecode.xdownap, 0.50, 3.686, 3.683, 3.679, A
   xsubadc.xdecode.xmidk1, 0.60, 3.649, 3.685, 2.686, A
   xsubadc.xlow.xbmn, 0.60, 3.685, 3.683, 3.663, A
   xsubadc.xhigh.xbpn, 0.60, 3.685, 3.683, 3.664, A
   xsubadc.xdecode.xmidk2, 0.60, 3.649, 3.684, 2.656, A
   xsubadc.xhigh.xbpp, 0.50, 3.634, 3.683, 3.674, A
   xsubadc.xlow.xbmp, 0.50, 3.633, 3.683, 3.674, A
   xsubadc.xdecode.xmidn, 0.60, 3.648, 3.681, 3.638, A
   xsubadc.xdecode.xmidp, 0.50, 3.681, 3.681, 3.635, A
   xsubadc.xdecode.xmidap, 0.50, 3.661, 3.678, 3.681, A
   xsubadc.xdecode.xmidbp, 0.50, 3.657, 3.680, 3.681, A
   xsubadc.xdecode.xmidcp, 0.50, 3.600, 3.648, 3.681, A
   xsubadc.xdecode.xmidip, 0.50, 3.681, 3.680, 3.630, A
   xsubadc.xdecode.xmidin, 0.60, 3.648, 3.680, 3.634, A
   xsubadc.xdecode.xdlk, 0.60, 3.680, 3.678, 1.453, A
   xsubadc.xdecode.xqhbn, 0.60, 3.680, 3.676, 3.667, A
   xsubadc.xdecode.xupan, 0.60, 3.680, 3.679, 2.693, A
   xsubadc.xdecode.xdownbp, 0.50, 3.657, 3.678, 3.679, A
   xsubadc.xdecode.xdowncp, 0.50, 3.600, 3.674, 3.679, A
   xsubadc.xdecode.xdownip, 0.50, 3.679, 3.677, 3.630, A
   xsubadc.xdecode.xdownp, 0.50, 3.679, 3.677, 3.634, A
   xsubadc.xdecode.xdownn, 0.60, 3.674, 3.677, 3.642, A
   xsubadc.xdecode.xdownin, 0.60, 3.674, 3.677, 3.634, A
   xsubadc.xdecode.xqhbp, 0.50, 3.656, 3.676, 3.657, A
   xsubadc.xlow.xsbn, 0.60, 3.663, 3.669, 3.675, A
   xsubadc.xdecode.xdowncn, 0.60, 3.600, 3.674, 3.652, A
   xsubadc.xhigh.xbmn, 0.60, 3.673, 3.673, 3.667, A
   xsubadc.xlow.xbpn, 0.60, 3.673, 3.673, 3.667, A
   xsubadc.xhigh.xbmp, 0.50, 3.631, 3.673, 3.668, A
   xsubadc.xlow.xbpp, 0.50, 3.634, 3.673, 3.668, A
   xsubadc.xhigh.xsbn, 0.60, 3.667, 3.665, 3.672, A
   xmdac.xphi1en, 0.60, 3.600, 3.615, 3.671, A
   xsubadc.xdecode.xdownbn, 0.60, 3.667, 3.669, 0.296, A
   xmdac.xphi1n, 0.60, 3.601, 3.602, 3.667, A
   xsubadc.xdecode.xdlan, 0.60, 3.667, 3.642, 1.453, A
   xsubadc.xdecode.xmidbn, 0.60, 3.667, 3.666, 2.656, A
   xsubadc.xdecode.xdhp, 0.50, 3.657, 3.666, 3.653, A
   xsubadc.xdecode.xmidcn, 0.60, 3.600, 3.648, 3.665, A
   xmdac.xphi2n, 0.60, 3.602, 3.604, 3.662, A
   xmdac.xphi2p, 0.50, 3.600, 3.604, 3.658, A
   xsubadc.xdecode.xdownk2, 0.60, 3.649, 3.658, 0.296, A
   xsubadc.xdecode.xupap, 0.50, 3.656, 3.655, 3.651, A
   xsubadc.xdecode.xclkn, 0.60, 3.600, 3.600, 3.655, A
   xsubadc.xhigh.xtail, 0.60, 3.655, 3.654, 1.550, A
   xsubadc.xlow.xtail, 0.60, 3.655, 3.654, 1.550, A
   xsubadc.xdecode.xmidbn2, 0.60, 3.634, 3.634, 3.654, A
   xsubadc.xhigh.xrleft, 0.50, 3.638, 3.653, 3.640, A
   xsubadc.xlow.xrright, 0.50, 3.638, 3.653, 3.640, A
   xsubadc.xlow.xrleft, 0.50, 3.638, 3.653, 3.640, A
   xsubadc.xhigh.xrright, 0.50, 3.638, 3.653, 3.640, A
   xsubadc.xdecode.xdownbn2, 0.60, 3.634, 3.634, 3.653, A
   xsubadc.xlow.xeq, 0.50, 3.653, 3.653, 3.612, A
   xsubadc.xlow.xrom, 0.50, 3.638, 3.653, 3.633, A
   xsubadc.xhigh.xeq, 0.50, 3.653, 3.653, 3.612, A
   xsubadc.xhigh.xrop, 0.50, 3.638, 3.653, 3.634, A
   xsubadc.xlow.xrop, 0.50, 3.638, 3.653, 3.634, A
   xsubadc.xhigh.xrom, 0.50, 3.638, 3.653, 3.631, A
   xsubadc.xdecode.xupbp, 0.50, 3.600, 3.641, 3.651, A
   xsubadc.xdecode.xupip, 0.50, 3.651, 3.650, 3.627, A
   xsubadc.xdecode.xupp, 0.50, 3.651, 3.649, 3.628, A
   xsubadc.xdecode.xupin, 0.60, 3.641, 3.650, 3.633, A
   xsubadc.xdecode.xdownk1, 0.60, 3.649, 3.641, 2.686, A
   xsubadc.xdecode.xp2bn, 0.60, 3.602, 3.623, 3.649, A
   xsubadc.xdecode.xupk1, 0.60, 3.649, 3.647, 2.693, A
   xsubadc.xdecode.xupn, 0.60, 3.641, 3.649, 3.642, A
   xsubadc.xdecode.xupbn2, 0.60, 3.633, 3.633, 3.649, A
   xsubadc.xdecode.xp2bp, 0.50, 3.600, 3.623, 3.645, A
   xmdac.xphi1p, 0.50, 3.600, 3.602, 3.643, A
   xmdac.xphi1ep, 0.50, 3.600, 3.615, 3.643, A
   xsubadc.xdecode.xupbn, 0.60, 3.600, 3.641, 3.629, A
   xsubadc.xdecode.xclkp, 0.50, 3.600, 3.600, 3.638, A
   xsubadc.xdecode.xdownbp2, 0.50, 3.630, 3.634, 3.622, A
   xsubadc.xhigh.xpleft, 0.50, 3.634, 3.612, 3.631, A
   xsubadc.xhigh.xpright, 0.50, 3.631, 3.612, 3.634, A
   xsubadc.xlow.xpleft, 0.50, 3.634, 3.612, 3.633, A
   xsubadc.xlow.xpright, 0.50, 3.633, 3.612, 3.634, A
   xsubadc.xdecode.xmidbp2, 0.50, 3.630, 3.634, 3.633, A
   xsubadc.xdecode.xupbp2, 0.50, 3.627, 3.633, 3.623, A
   xsubadc.xhigh.xnright, 0.60, 3.614, 3.612, 3.618, A
   xsubadc.xlow.xnleft, 0.60, 3.613, 3.612, 3.618, A
   xsubadc.xlow.xnright, 0.60, 3.614, 3.612, 3.618, A
   xsubadc.xhigh.xnleft, 0.60, 3.611, 3.612, 3.618, A
   xbias.xsupull, 20.00, 3.600, 1.270, 3.527, A

The stress bench now runs on the extracted core, and ``make stress`` runs it
at fast_cold and at ff, 3.6 V, 85 C with bcs passives (the corner
fast_hot_high of bench/crossings.toml). On commit 95c587c, with the
power-down devices in the bias, it gave the figures below. The extracted
core is split by fingers, so the stage counts 372 devices.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - fast_cold
     - ff, 3.6 V, 85 C
     - Unit
   * - Devices above 3.3 V
     - 124
     - 124
     -
   * - Devices with VGS above 3.3 V
     - 123
     - 123
     -
   * - Highest peak (xsubadc.xdecode.xdlbn)
     - 3.723
     - 3.719
     - V
   * - Devices above 3.70 V
     - 19
     - 18
     -
   * - Highest peak in the OTA core and CMFB
     - 2.642
     - 2.623
     - V

The 124 are 114 sub-ADC devices, the six MDAC clock inverter devices and
four bias devices (xpdinvp, xpdinvn, xsuen and xsupull). None is below its
rated length. The kit's process specification gives VGS at most 3.3 V, so
the class A devices above do not meet the kit's maximum at the
specification's 3.6 V either. They are not accepted, and signoff/pending
lists the exceedance (stress_rating) as out of reach within the
specification's supply range.

With every leaf block drawn (commit 743b7a9) the stage counts 497 devices.
The first decoder drawing put 50 decoder devices above 3.70 V, with a peak
of 3.877 V on qlb, until avss lines went between its tracks and lanes
(section 1). With them the figures are those below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - fast_cold
     - ff, 3.6 V, 85 C
     - Unit
   * - Devices above 3.3 V
     - 164
     - 164
     -
   * - Devices with VGS above 3.3 V
     - 161
     - 161
     -
   * - Highest peak (the comparators' hold latches)
     - 3.703
     - 3.710
     - V
   * - Devices above 3.70 V, all in the comparators
     - 8
     - 14
     -
   * - Highest peak in the decoder, the MDAC and the bias
     - 3.693, 3.661, 3.600
     - 3.696, 3.673, 3.600
     - V
   * - Highest peak in the OTA core and CMFB
     - 2.641
     - 2.622
     - V
   * - Code pins dh and dl, highest and lowest (dvdd 1.32 V)
     - 1.366 / -0.031
     - 1.356 / -0.014
     - V

The decoder and comparator devices above 3.3 V are more than on the
schematic because the extraction splits them by fingers. The code pins no
longer dip 0.25 V below avss, since the first dvdd inverter is slow
(section 1).

5 Stage model
-------------

model/stage.sv is the real-number model of the stage. Its parameters come
from block decks at the corner of the run, and never from a fit to the
stage's residue. ``python3 -m inicasc.model`` (the model bench) runs the decks
below through the corner header and the cells of ``signoff``, so the OTA core
is the extracted one.

.. list-table::
   :header-rows: 1
   :widths: 26 20 54

   * - Parameter
     - Deck
     - Reading
   * - OPEN_LOOP_GAIN_DB
     - loop_dm.sp
     - loop gain at 1 kHz over the feedback factor, so the OTA as the
       amplify loop loads it (ota_gain.sp, the OTA alone, is printed beside
       it as ota_gain_db)
   * - LINEAR_TAU_NS
     - settle.sp
     - time constant of a straight-line fit to the log of the settling error
       of each 1 V step while it falls from 2 % to 0.1 %, slower polarity
   * - FEEDBACK_FACTOR
     - loop_dm.sp
     - summing-node to output ratio of the current-probe run at 1 MHz
   * - CAP_RATIO
     - dac_gain.sp
     - reference-to-residue gain at 1 kHz with up selected, times
       (1 + T) / T with T from loop_dm at the same frequency
   * - SLEW_V_PER_NS, DELAY_NS
     - settle.sp
     - mean slope between 20 % and 60 % of each 1 V step, slower polarity,
       and the start of slewing extrapolated back from the 20 % point
   * - THRESHOLD_HIGH_V, THRESHOLD_LOW_V
     - threshold.sp
     - bisected thresholds of the nominal sub-ADC
   * - NOISE_UV
     - noise.sp
     - sampled and amplify-phase noise at the corner's temperature,
       referred to the input (estimate from .noise)
   * - OFFSET_MV
     - stage levels
     - residue at 0 V input in the stage's own nominal run, less the
       model's gain times the input sampled

The agreement run then simulates the transistor stage on a 0 V level and 16
more: both full-scale ends, 0.22 V and 0.28 V on each side of both
thresholds, and ten levels drawn with a fixed seed and kept 30 mV clear of
the thresholds, because there the comparator decides by its kickback and not
by its static threshold. The model runs in Icarus with its noise off on the
input voltages that the transistors sampled, and model.residue_error_mv is
the largest residue difference at the end of phi2. The offset comes from
the same run without mismatch, since a sample's offset of about 2 mV at the
input would take the residue 4 mV off the nominal stage (review T5).

The model's step takes the transistors' step as it is (review U6). The
delay and the slew rate come from the start and the slewing part of the
transistor step, and the linear part settles with the time constant of the
transistor step's own tail. The loop's unity-gain frequency (88.3 MHz at
typical) would give 1.80 ns, while the tail falls with 2.19 ns, so a model
built on the loop's single pole settled in 15.6 ns against 18.2 ns. The loop
unity-gain frequency is still printed (loop_ugf_mhz). The project's row
model_settling holds the model's settling time within 10 % of the
transistors' at typical and slow_hot, where the amplify phase is tightest.

``signoff sim signoff/inicasc.toml model --corner typical,slow_hot`` on
commit 5fe54b8 gave the figures below (extracted core). The model is
settled at the read instant, so the agreement rests on its static terms,
and model_settling compares the steps.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Note
   * - residue_error_mv
     - 0.125
     - largest at the full-scale ends, typical
   * - gain_error_pct (model)
     - 0.0146
     - the transistor stage reads 0.0210, typical
   * - linear_tau_ns
     - 2.187 / 3.169
     - typical / slow_hot, against 1.80 / 2.01 ns from the loop's
       unity-gain frequency
   * - t_settle_model_ns / t_settle_transistor_ns
     - 18.16 / 18.25
     - 1 V step to 0.05 %, typical (settling_error_pct 0.48)
   * - t_settle_model_ns / t_settle_transistor_ns
     - 24.88 / 24.84
     - slow_hot (settling_error_pct 0.15)

With one Cf unit left off the P side (tests/faults/mdac_missing_cf_unit.patch)
the same bench, in the fault run of that check, reads CAP_RATIO 1.154 and a
model gain error of 7.66 %, while the model still meets the transistors
within 0.47 mV, so the model follows the array and the project row
model_gain_error catches the slip.

The pipeline bench (``python3 -m inicasc.pipeline``) runs the same decks
and a 0 V stage run for the offset, and builds seven 1.5-bit stages and a
3-bit flash from the model with the first stage's parameters and the noise
on. In the same check it read an SNDR of 61.15 dB, an SFDR of 82.5 dB and
an ENOB of 9.86 bits at 0.9985 MHz and -0.5 dBFS.


6 Residue as the next stage holds it
------------------------------------

The next stage's summing switches open on phi2e, 1 ns before phi2 falls, so
the charge that the load holds is frozen while this stage's loop is still
closed. The residue figures of every row are read 0.1 ns before phi2e falls.
``make held`` runs the stage bench with the load's plates saved, and prints
for the +1 V and -1 V levels the output at the read instant, the output just
before phi2 falls, and the residue that the load holds, taken from its
plates just before phi2 falls (inicasc/residue.py, held_residue). Later
than that the sampling switches open, and their charge injection moves the
plates across the small parasitic capacitance of each floating summing
node, so a plate difference read then no longer gives the held charge. A
first version of the run read the plates at 99 ns and showed 8.7 mV too much
at slow_hot for that reason.

``make held`` on commit 65e83dd (extracted core) gave the figures below, in
mV of differential residue.

.. list-table::
   :header-rows: 1
   :widths: 16 10 20 22 14 18

   * - Corner
     - Level
     - Output at the read
     - Output before phi2 falls
     - Held
     - Held less read
   * - slow_hot
     - +1 V
     - +999.75
     - +999.89
     - +999.73
     - -0.021
   * - slow_hot
     - -1 V
     - -999.76
     - -999.91
     - -999.74
     - +0.023
   * - fast_cold
     - +1 V
     - +999.62
     - +999.97
     - +999.41
     - -0.205
   * - fast_cold
     - -1 V
     - -999.62
     - -999.98
     - -999.41
     - +0.206

The held residue lies within 0.21 mV (0.02 %) of the output at the read
instant. With the load sampling on the falling phi2 itself, the held residue
was 13.7 mV off at fast_cold (review U1).

7 Common-mode loop gain
-----------------------

loop_cm prints the low-frequency gain of the CMFB loop in both switch
states (lf_gain_phi1_db, lf_gain_phi2_db), from a sweep that now starts at
100 Hz, below the phi1 output pole. ``signoff sim signoff/inicasc.toml
loop_cm --corner typical`` on commit 5fe54b8 (extracted core) reads 98.2 dB
in phi1 and 22.7 dB in phi2. The phi2 figure is flat from 100 Hz to 100 kHz.

In phi2 the summing nodes float, so the output common mode also returns to
the OTA inputs through Cf. That path closes a second common-mode loop in
parallel with the CMFB, and the Tian probe at the CMFB ports reads the CMFB
loop gain divided by one plus the gain of that second loop. A one-off run of
the same bench with each summing node held at vcmi through 1 ohm instead of
the bench inductor read 97.9 dB in phi2 at typical. The 20 to 23 dB figure
is therefore the CMFB's share of the common-mode loop in phi2 and not the
gain that divides a bias imbalance, which the phi1 figure gives. The output
common mode of each amplify phase starts from its phi1 value, where the CMFB
alone holds it. After the pcas2 change of section 8 the phi1 gain reads 88.1
to 94.9 dB and the phi2 gain 18.7 to 25.5 dB over the five corners (loop_cm
in the CI run of the README).

The CMFB load mirror is a self-cascode (spice/cmfb.spice). Its lower devices
share the sense gate with their cascodes and run in triode, about 0.2 V
below Vdsat, as the comment beside them now says.

One attempt toward 30 dB of phi2 CMFB gain was made on the schematic, with
the degeneration of both pairs cut from about 20 to 13.5 kohm (rppd length
40 to 27 um), against the unchanged schematic at the same corners
(``signoff sim signoff/inicasc.toml loop_cm --schematic --corner
typical,fast_cold,fast_hot``). It was not kept, because the worst CMFB margin
fell by 10 deg.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - phi2 gain, 20 kohm
     - phi2 gain, 13.5 kohm
     - Margin, 20 kohm
     - Margin, 13.5 kohm
   * - typical
     - 22.65 dB
     - 25.28 dB
     - 52.69 deg
     - 42.86 deg
   * - fast_cold
     - 22.07 dB
     - 24.71 dB
     - 49.84 deg
     - 39.48 deg
   * - fast_hot
     - 25.49 dB
     - 28.02 dB
     - 45.10 deg
     - 34.82 deg

A higher CMFB transconductance raises the phi1 crossover in proportion, and
the phi1 margin is the one that binds. The phase margin of the schematic at
fast_hot (45.10 deg) lies below that of the extracted core, so fast_hot is
watched on the extracted core in every run.

8 Full-swing headroom
---------------------

At +/-1 V differential output on 3.0 V one output sits at 2.10 V, and
PBIAS, PCAS1 and PCAS2 share about 0.9 V. pcas2 was a diode stack of its
own, and PCAS2 went into triode there while PCAS1 kept its room (review U2).
pcas2 now follows pcas1 down by the Vsg difference of a follower and a long
diode in its own well and an rppd drop, 0.36 to 0.40 V over the corners, the
way ncas2 follows ncas1 (spice/bias.spice).

``make headroom`` runs bench/headroom.sp on the schematic at the five
corners. It holds the OTA open loop with its CMFB and bias, finds by a DC
sweep of the input offset the drive that puts the differential output at
0 V, +1 V and -1 V, and prints Vds - Vdsat (the PSP model's own saturation
voltage, PMOS in magnitude) of every core and bias device at each level. The
self-cascode devices of the CMFB mirror (xlsense, xlmir) and the start-up
sense device (xsusense) run in triode by design and are left out of the
least margins. The figures below are the least margin at 0 V / at +/-1 V
over both halves, in mV, before and after the pcas2 change (``make
headroom`` on commits c04efdd and c950d96).

.. list-table::
   :header-rows: 1
   :widths: 24 15 15 15 15 16

   * - Device
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - PCAS2 before
     - 689 / 194
     - 353 / -133
     - 293 / -188
     - 1029 / 534
     - 479 / -11
   * - PCAS2 after
     - 847 / 352
     - 457 / -35
     - 582 / 85
     - 1240 / 745
     - 513 / 21
   * - PCAS1 before
     - 209 / 204
     - 138 / 97
     - 357 / 275
     - 278 / 275
     - 62 / 49
   * - PCAS1 after
     - 55 / 52
     - 38 / 21
     - 75 / 68
     - 71 / 68
     - 30 / 19
   * - PBIAS after
     - 114 / 114
     - 130 / 128
     - 117 / 116
     - 100 / 100
     - 110 / 109
   * - NCAS1 (unchanged)
     - 48 / 39
     - 51 / 40
     - 59 / 51
     - 45 / 37
     - 28 / 18
   * - INPUT (unchanged)
     - 75 / 74
     - 74 / 74
     - 123 / 122
     - 76 / 76
     - 26 / 26

The 50 mV aim at +/-1 V is not met at any corner, and stays in
signoff/pending (headroom_swing). Three attempts on pcas2 are recorded,
each as the least PCAS1 and PCAS2 margin over the three levels at typical,
slow_hot, slow_cold, fast_cold and fast_hot, from one-off schematic decks.
An ideal pcas2 source a fixed step below pcas1 bounds what pcas2 alone can
do: -6 mV at slow_hot (0.36 V step) and 20 mV at fast_hot (0.38 V).

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Attempt
     - Least PCAS1 and PCAS2 margin (mV)
     - Kept
   * - Follower, own-well diode and 27 um of rppd
     - 52 / -35 / 68 / 69 / 19
     - yes
   * - The same with 23 um of rppd
     - 23 / -6 / 38 / 42 / -5
     - no, three corners lose 50 mV
   * - Plain rppd drop in the pcas1 branch, 36 to 40 um
     - 40 to 69 at typical, -38 to -69 at slow_hot, -9 to +15 at fast_hot
     - no

Raising pcas1 as well was tried in a one-off deck only. At slow_hot 0.12 V
more gives PBIAS, PCAS1 and PCAS2 45, 40 and 39 mV, so no bias setting
gives all three 50 mV there, and the PMOS stack would need a lower Vdsat
(wider devices in the drawn core) or a lower high-side output. At fast_hot
0.08 V more gives 54, 51 and 49 mV. On the NMOS side NCAS1 and INPUT are set
by the ncas1 and ncas2 references and were not changed here.

``make headroom`` on commit 95c587c, with the power-down devices in the
bias, gives the least stack margin over both halves below, in mV. The
power-down switches are printed and left out of the least margins.

.. list-table::
   :header-rows: 1
   :widths: 24 15 15 15 15 16

   * - Level
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - 0 V
     - 48.4
     - 37.5
     - 52.1
     - 45.4
     - 26.4
   * - +/-1 V
     - 39.2
     - -34.8
     - 50.9
     - 37.1
     - 18.1
   * - CMFB devices, +/-1 V
     - 43.1
     - 47.2
     - 30.2
     - 37.2
     - 50.0
   * - bias devices
     - 91.3
     - 100.5
     - 60.5
     - 78.8
     - 113.9

The open-loop gain at +/-1 V differential output is held by the project's
row dc_gain_swing (ota_gain.gain_swing_db, at least 73 dB at every corner).
Before the change the same deck read 85.23, 76.76, 85.14, 87.65 and
76.78 dB at the five corners, and after it 84.96, 77.40, 88.15, 87.39 and
76.80 dB (``signoff sim`` of ota_gain, extracted core), so the drop to about
64 dB that the review estimated does not appear in the simulated gain. The
+1 V and -1 V gains agree within 0.02 dB. The pcas2 branch draws 20 uA
more, and the power at typical rose from 2.711 to 2.778 mW.

9 Decision time
---------------

bench/decision.sp runs the sub-ADC alone with the sources, edges and loads
of the threshold bench. Each threshold is bisected over +/-128 mV around
nominal in 11 steps, so the midpoint lies within 0.07 mV of it, and each
step reads one decision from the precharged operating point. A slower
search that read each decision after a full period on either side moved
the threshold by under 0.1 mV, well inside the 1 mV of overdrive. For each
threshold and each side the run first sets the opposite decision 100 mV
away, then drives the threshold with 1 mV of overdrive, four cases in all.
The post script checks that the pins held the opposite code as phi1e fell
and end on the intended code with its select asserted, and prints the time
from phi1e falling until dh and dl lie within 10 % of their rails, worse
case (t_decide_ns), and the delay from phi2 rising to the selects settled
(t_select_ns). ``signoff sim signoff/inicasc.toml decision --corner C
--samples 0`` on commit 99959da gave the figures below, in ns.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - high, +1 mV
     - high, -1 mV
     - low, +1 mV
     - low, -1 mV
     - t_decide_ns
     - t_select_ns
   * - typical
     - 1.779
     - 1.718
     - 1.910
     - 1.650
     - 1.910
     - 0.864
   * - slow_hot
     - 2.468
     - 2.381
     - 2.643
     - 2.299
     - 2.643
     - 1.195
   * - slow_cold
     - 1.784
     - 1.674
     - 1.885
     - 1.618
     - 1.885
     - 0.850
   * - fast_cold
     - 1.288
     - 1.201
     - 1.340
     - 1.188
     - 1.340
     - 0.616
   * - fast_hot
     - 2.037
     - 1.973
     - 2.176
     - 1.911
     - 2.176
     - 1.013

The slowest case is always the low comparator at +1 mV, where dl rises as
the code goes from -1 to 0. Over 20 mismatch samples at typical the code
pins settle in 1.889 to 1.925 ns (sigma 0.012 ns), and the thresholds found
range from +214.7 mV to -264.6 mV. A run takes 22 to 41 s. The phi1e to
phi2 gap is 3.8 ns, so the worst decision leaves 1.2 ns before the
selects are enabled.

10 Power-down records
---------------------

The power-down and wake-up benches were run at the five corners with
``signoff sim signoff/inicasc.toml powerdown wake startup --corner C
--samples 0`` on commit 51b6cd9, before the next stage's phi2e was added to
their decks. The figures are below. The CI run of the README repeats
pd_current, wake_up and startup on the final decks.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - pd current (uA)
     - ibias pin in pd (mV)
     - wake-up (ns)
     - avdd current in operation (mA)
     - startup CM error (mV)
     - startup supply current (mA)
   * - typical
     - 0.0081
     - 18.0
     - 296.9
     - 0.827
     - 1.65
     - 0.849
   * - slow_hot
     - 0.0103
     - 24.9
     - 396.9
     - 0.814
     - 6.77
     - 0.836
   * - slow_cold
     - 0.0057
     - 15.5
     - 296.9
     - 0.822
     - 11.44
     - 0.843
   * - fast_cold
     - 0.0065
     - 12.5
     - 196.9
     - 0.845
     - 8.59
     - 0.867
   * - fast_hot
     - 0.0235
     - 21.4
     - 296.9
     - 0.819
     - 3.58
     - 0.841

In that run residues were within 1 LSB from the second conversion after pd
falls, and the supply current overshot to 1.0 to 1.6 mA for about one
period, which set the wake-up time at every corner but fast_cold.

On the final decks (CI run of 16b8816, post.log of wake at each corner) the
periods after pd falls read as below, each against the mean of the last two
periods of the run (0.835 to 0.866 mA). pd falls at 100.15 ns, so the
first conversion after it is read 96.25 ns later, the second 196.25 ns and
the third 296.25 ns later.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 14

   * - Corner
     - first period: current, residue error
     - second period: current, residue error
     - wake-up (ns)
   * - typical
     - 0.491 mA, 0.34 LSB
     - 1.027 mA, 0.04 LSB
     - 296.2
   * - slow_hot
     - 0.426 mA, 13.6 LSB
     - 1.673 mA, 1.57 LSB
     - 396.2
   * - slow_cold
     - 0.378 mA, 50.0 LSB
     - 1.159 mA, 0.24 LSB
     - 296.2
   * - fast_cold
     - 0.573 mA, 0.84 LSB
     - 0.807 mA, 0.02 LSB
     - 296.2
   * - fast_hot
     - 0.588 mA, 0.03 LSB
     - 1.074 mA, 0.09 LSB
     - 296.2

The supply current sets the wake-up time at every corner. At fast_cold the
second period is 6.8 % under its value in operation rather than over it,
and at slow_hot its residue is also 1.6 LSB off. From the third conversion
on every period is within 5 % and 1 LSB at four corners. At slow_hot the
third period still draws 0.963 mA, 15 % over, so the stage wakes at the
fourth conversion. With
the planted fault (tests/faults/bias_startup_held_off.patch, the start-up
pull-up's gate tied to its source) the bias settles in a wrong state that
draws 1.56 mA at typical and 0.98 mA at slow_hot, with residues 14 to
160 LSB off, and the wake-up run fails because its last conversion is still
off. The power-down devices move no bias line by more than 0.09 mV in
operation, and the stage at typical reads the same function, gain error,
output common mode, power and settling to four figures before and after
them.

11 Drawn MDAC and bias, routes between blocks and code pins
-----------------------------------------------------------

The MDAC and the bias are drawn by layout/mdac.py and layout/bias.py and
simulated from their extractions in every row of signoff/inicasc.toml. The
routes between blocks are estimated from the floorplan of the datasheet
(section 11.1) and sit once in spice/wires.spice. The MDAC's own wire-load
estimates left its schematic, since its extraction holds them.

The CMFB margin at fast_hot, the thinnest margin of the design, was recorded
with loop_cm at each step (``signoff sim signoff/inicasc.toml loop_cm
--corner fast_hot``). The route estimates add capacitance to avss on the
outputs and summing nodes, which the margin gains from, as a held-out run
with 40 fF more on each output had shown.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Netlist
     - phi1 margin
     - phi2 margin
     - CMFB unity gain (phi1)
   * - landed stage: extracted core, MDAC schematic with its own 20 fF
       summing-node estimate, no route estimates
     - 46.51 deg
     - 75.6 deg
     - 70.2 MHz
   * - route estimates in place, MDAC and bias from their schematics
     - 48.03 deg
     - 75.79 deg
     - 67.6 MHz
   * - MDAC extracted
     - 48.26 deg
     - 76.00 deg
     - 67.4 MHz
   * - MDAC and bias extracted
     - 48.38 deg
     - 76.00 deg
     - 67.2 MHz
   * - the same with the final MDAC (input cancellation and clock
       shields), clean-clone CI run of a8df81e
     - 48.45 deg
     - 76.00 deg
     - 67.1 MHz

The code pins dh and dl leave the decoder through two inverters each on
dvdd. The first takes the avdd-level logic node, and its PMOS with the gate
high is held off by the 1.7 to 2.3 V that the gate stands above its dvdd
source, so no separate shifter is needed. The second sees dvdd alone on its
gates and drives one sg13g2_inv_1 input on the back end's 1.2 V supply and
60 um of route. The decision bench (``signoff sim``, all five corners, the
sub-ADC alone) reads the comparator outputs qh and ql settled 1.44 ns after
phi1e falls at typical and 1.99 ns at slow_hot, and the code pins 2.99 ns and
4.60 ns, against 3.0 ns and 20 ns. dvdd draws about 0.1 uW in operation and
0.04 nA in power-down.

12 Drawn comparator and decoder
-------------------------------

The StrongARM comparator and the decoder are drawn by layout/strongarm.py
and layout/decoder.py, so every row of signoff/inicasc.toml simulates five
extracted leaf blocks, with the routes between blocks still estimated. Both
schematics lost their wire-load estimates. The comparator is one cell, which
subadc places twice.

The comparator was drawn twice. The first drawing used the row scheme of the
bias, and the second places the latch by hand about the axis (section 1).
The table gives the extracted capacitance of its regeneration nodes.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Node or pair
     - First drawing
     - Final drawing
     - Schematic estimate
   * - outm, outp in all
     - 67 fF each
     - 5.33, 5.24 fF
     - 2 fF each
   * - outm to outp
     - 23 fF
     - 0.99 fF
     - none
   * - outm to set, outp to reset
     - 6.2 fF
     - 0.38, 0.36 fF
     - none
   * - left, right in all
     - 34 fF each
     - 9.10, 9.12 fF
     - 2 fF each
   * - hold, holdb in all, with the 14 fF MIM
     - 62 fF each
     - 19.6, 19.4 fF
     - 15 fF each
   * - cell
     - 64.4 x 72.8 um
     - 19.1 x 33.6 um
     -

With every block extracted, the decision bench (``signoff sim
signoff/inicasc.toml decision --samples 0``, five corners) reads the
figures below, against 3.0 ns for the comparator outputs and 20 ns for the
code pins.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - qh, ql within 10 % of a rail after phi1e falls
     - 1.72 ns
     - 2.41 ns
     - 1.78 ns
     - 1.23 ns
     - 1.92 ns
   * - dh, dl within 10 % of dvdd after phi1e falls
     - 6.87 ns
     - 10.26 ns
     - 8.69 ns
     - 4.42 ns
     - 7.08 ns

The decision takes 0.3 to 0.4 ns longer than on the schematic, and the code
pins about 5.7 ns longer at slow_hot, because the first dvdd inverter is
slow on purpose and its output carries about 20 fF of extracted wiring.

The CMFB margin at fast_hot reads 48.45 deg with the comparator and the
decoder extracted, as before them (``signoff sim signoff/inicasc.toml
loop_cm --corner fast_hot``), because the common-mode loop bench holds the
core, the MDAC and the bias alone and the sub-ADC hangs on the stage inputs,
not on the loop.


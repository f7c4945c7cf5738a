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

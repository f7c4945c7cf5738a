inicasc design review
=====================

1 Findings
----------

The plan of the stage was reviewed before design work by readers who had no
part in it. Each finding below was worked as a concrete failing case, and the
plan was fixed before any circuit was drawn. No limit of the specification was
eased. The table gives the case, its severity, the fix and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In the amplify-phase AC and noise benches the summing nodes touch only
       capacitors, gates and open switches, so the operating point leaves
       them off vcmi and INPUT in triode.
     - serious
     - Each summing node is biased from vcmi through a 1 GH bench inductor.
       The loop is broken by a Tian probe at the OTA outputs.
     - bench/loop_dm.sp and bench/noise.sp write v(sump), v(sumn) and
       v(vcmi) at the operating point, and the post script voids the run
       above 5 mV.
   * - R2
     - The CMFB loop was checked with the amplify-phase load only. In phi1
       the outputs carry a fraction of it and the CM loop crosses 2.5 to 7
       times higher.
     - serious
     - The CMFB loop gain is set by its rppd degeneration (20 kohm since the
       drawn core) and each output carries a compensation capacitor (600 fF),
       sized for the phi1 state.
     - bench/loop_cm.sp runs both switch states and prints the worse margin.
   * - R3
     - Output common-mode accuracy was budgeted by loop gain. A few percent
       of current imbalance between the PMOS and NMOS references moves the
       output CM by tens of mV.
     - serious
     - The bias replicas reproduce the NTAIL and PBIAS drain voltages
       (INPUT and PCAS1 replicas in each reference), the CMFB mirror is
       cascoded, and its drive device is cascoded to the OTA tail voltage.
     - output_cm at every corner; the stage bench prints the CMFB share of
       the tail current.
   * - R4
     - A plain CMFB pair at outp = 1.10 V at slow_cold leaves its tail sink
       0.07 to 0.13 V and loses 12 to 25 % of its current.
     - serious
     - Wide, rppd-degenerated pairs with split tails. A one-off DC run of
       the OTA, CMFB and bias at ss, -40 C and 3.0 V (passives typical)
       leaves the sink 0.28 V with outp = 1.10 V.
     - the stage bench includes the +/-1 V levels at every corner.
   * - R5
     - A settling bench with a floating load in phi1 and repeated inputs
       starts phi2 near the final value and reads about 6 ns short.
     - serious
     - The next-stage plates are driven in phi1 to the opposite full-scale
       residue, and each measured cycle follows a cycle of the opposite
       full scale.
     - bench/settle.sp prints the worse polarity and the differential
       output at the start of phi2.
   * - R6
     - With the output short released at phi1's fall, the OTA runs open loop
       until phi2 and its outputs slew the wrong way.
     - serious
     - The output short is driven by the complement of phi2.
     - bench/settle.sp prints the differential output at the start of phi2.
   * - R7
     - A staircase threshold search takes 33 to 67 minutes of CI.
     - serious
     - Bisection to 1 mV inside one run per sample. No planted fault aims
       at the threshold row.
     - bench/threshold.sp; the CI time is recorded in the closing note.
   * - R8
     - The start-up bench applied the references before the supply and
       forward-biased the PMOS switch wells.
     - minor
     - Every bench level ramps as a fixed fraction of avdd.
     - bench/startup.sp at every corner.
   * - R9
     - The model's seeded noise would use most of the 1 mV agreement limit.
     - minor
     - The model agreement runs with the model's noise off.
     - The model bench (inicasc/model.py) runs the model with NOISE_UV at 0
       and prints the noise estimate as a parameter.
   * - R10
     - The sampled kT/C figure holds only with 1 pF per side.
     - minor
     - Cs = Cf = 0.5 pF per side.
     - bench/noise.sp prints the sampled and amplify-phase parts apart.
   * - R11
     - 3.6 V exceeds the 3.3 V rating of the hv devices.
     - minor
     - Every device whose gate swings rail to rail (switches, clock and
       select drivers, comparator, start-up devices) is at L of at least
       0.6 um (NMOS) and 0.5 um (PMOS). Analog devices at 0.5 um NMOS have
       their gates on bias levels below 2 V.
     - ``make stress`` (bench/stress.sp at fast_cold), recorded in
       doc/design_notes.rst, section 4. No device above 3.3 V is shorter
       than its rated L. 51 comparator and decoder devices peak at 3.70 to
       3.91 V for under 1 ns at clock edges, which stays open in
       signoff/pending (stress_overshoot).

2 Second review
---------------

A second reading of the plan found two more cases. They are kept here with
the state of each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The code pins dh and dl had no defined encoding or valid time, and no
       row read them, so a swapped or stuck pin passed every row.
     - serious
     - dh = qh and dl = qh or ql (11, 01, 00 for D = +1, 0, -1), held from
       the decision after phi1e falls to the next one and not gated by phi2.
     - The stage bench reads both pins at the end of every phi2, and a wrong
       or invalid code counts as hundreds of LSB in
       stage.residue_error_lsb. The planted fault
       decoder_swapped_code_pins swaps the two pins and makes
       function_typical read 512 LSB.
   * - S2
     - The planned half-cell holds only the OTA devices, so DRC, LVS and
       extracted settling could pass with the CMFB pairs, split tails,
       resistors and load still schematic.
     - serious
     - Each half-cell holds one CMFB difference pair with its sinks,
       resistor and share of the load, and DRC, LVS and extraction run on
       the combined OTA and CMFB core.
     - layout/ota_core.py draws the pair, sinks, resistor, load share and
       compensation capacitor in each half-cell, and DRC, LVS and extraction
       run on the combined core in both configurations.

3 Review of the drawn core
--------------------------

The plan for the drawn core (the parent ota_core, the row
output_cm_mismatch, the configuration ota_core.toml and the half-cell
contents) was read once more against the sign-off command's documented
behaviour and the first-cut circuit. Each finding below was checked, and the
plan was fixed. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - ota_core.toml listing bias, strongarm, decoder and mdac with no
       layout, so that the settle deck gets them, fails its one row, since
       a listed cell of kind analog with no layout has no netlist to
       simulate.
     - serious
     - signoff/ota_core.toml lists ota_core alone, and every deck includes
       the files of the blocks it uses. Kind models drops a deck's own
       copies of listed cells, so one deck serves both configurations.
     - ``signoff run signoff/ota_core.toml``: DRC, LVS and extraction of
       the core, and the settling row met on the extracted core at every
       corner.
   * - T2
     - The CMFB loop could not be opened on the flat extracted core, and
       the AC benches instantiated ota and cmfb by name, so they would stop
       or run the schematic.
     - serious
     - ota_core brings the CMFB drive and the OTA's CMFB gates out as
       cmfb_drive and cmfb_gate, joined in stage.spice. loop_cm probes
       between them, loop_dm between the core outputs and the array, and
       loop_dm, loop_cm, noise and ota_gain instantiate ota_core.
     - loop_cm, loop_dm, noise and ota_gain in ``signoff run
       signoff/inicasc.toml``, on the extracted core at every corner of
       their rows.
   * - T3
     - The stage bench read device currents for the CMFB share, which the
       extracted netlist renames, so every stage row would fail.
     - serious
     - Row benches read ports and nets only. The CMFB share moved to
       bench/share.sp, run on the schematic by ``make share``.
     - the stage rows (function_typical, function, gain_error, output_cm,
       power, output_cm_mismatch) on the extracted core.
   * - T4
     - output_cm_mismatch would pass for only about 40 % of seed sets, and
       more CMFB loop gain costs its phase margin.
     - serious
     - Contributors ranked one device group at a time, then the PBIAS
       replicas enlarged fourfold, the CMFB degeneration halved with the
       output compensation raised to 600 fF to keep the margin, and the
       split-tail sinks trimmed for their drain voltage (doc/design_notes.rst,
       section 2).
     - output_cm_mismatch on the extracted core, 20 samples at typical, with
       the signed common-mode offset (cm_offset_mv) and the residue offset
       (offset_mv) printed by every sample.
   * - T5
     - A mismatch offset in the model would break model_agreement, which
       compares with the transistor stage without mismatch.
     - minor
     - The agreement run takes the offset of its own nominal run, and the
       mismatch sigma goes to the datasheet.
     - The model bench reads OFFSET_MV from the 0 V level of its stage run
       without mismatch. The datasheet gives the mismatch sigma (section 6).

4 Review of the landed stage and of the work beyond the specification
---------------------------------------------------------------------

Once the specification signed off, the landed stage was read as at a design
review, and the plan for the work beyond the specification (the residue as
the next stage holds it, the headroom at full swing, the decision time, the
device stress, the power-down mode and the drawn blocks) was read as well.
Items U1 to U6 come from the landed stage and V1 to V5 from the plan. The
table gives each case with its severity, fix and covering test or run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - One phi2 edge opened the feedback switch, closed the output short and
       opened the next stage's sampling switch, so the open-loop OTA kicked
       the output before the load held it. The load held a residue 13.7 mV
       off at fast_cold while the rows, read before the edge, passed.
     - serious
     - The next stage samples on its own early phase phi2e, 1 ns before
       phi2 falls (bench/nextstage.spice), and every residue figure is read
       0.1 ns before phi2e falls. The datasheet's clock table states that
       the following stage must open its summing switch at least 1 ns
       before phi2 falls.
     - function, gain_error, output_cm, output_cm_mismatch and the model's
       agreement levels, read at phi2e. ``make held`` compares the charge
       held by the load with the output (doc/design_notes.rst, section 6).
   * - U2
     - PCAS2 left saturation at +/-1 V output on 3.0 V, and the loop gain at
       that output fell to about 64 dB, while ota_gain and loop_dm measured
       at zero output only.
     - serious
     - pcas2 follows pcas1 through an rppd drop in the bias, as ncas2
       follows ncas1.
     - dc_gain_swing (ota_gain at +1 V and -1 V differential output, at
       least 73 dB at every corner) and ``make headroom``.
   * - U3
     - The CMFB load mirror is a self-cascode whose lower devices are in
       triode, against its comment, and the CMFB loop gain read 20 to 23 dB
       against the 30 dB of the plan.
     - minor
     - The comment states the self-cascode. loop_cm prints its
       low-frequency gain in both states. The phi2 figure is the CMFB's
       share beside a second common-mode loop through Cf, and the phi1
       figure is about 98 dB. One attempt at more phi2 gain cost 10 deg of
       margin and was not kept.
     - loop_cm (lf_gain_phi1_db, lf_gain_phi2_db) and doc/design_notes.rst,
       section 7.
   * - U4
     - No bench timed a decision near a threshold, and the decision time in
       the documents came from a deck outside the project.
     - serious
     - bench/decision.sp finds each comparator's own threshold by bisection
       in the run, sets the opposite decision for one period, and drives
       each threshold with 1 mV of overdrive on both sides.
     - decision_time (code pins within 3.0 ns of phi1e falling, every
       corner) and decision_time_mismatch (20 samples at typical).
   * - U5
     - 121 devices exceed 3.3 V at fast_cold and the datasheet marked 102
       of them accepted, while the kit's process specification gives VGS at
       most 3.3 V.
     - serious
     - The datasheet states the exceedance plainly, and signoff/pending
       lists it as out of reach within the specification's supply range.
       ``make stress`` runs at fast_cold and at ff, 3.6 V, 85 C.
     - ``make stress`` records (doc/design_notes.rst, section 4) and the
       pending row stress_rating.
   * - U6
     - The model settled a 1 V step in 15.6 ns against 18.2 ns on the
       transistors, and model_agreement, read after both settle, could not
       see it.
     - minor
     - The model's linear settling takes the time constant fitted to the
       tail of the transistor step.
     - model_settling (within 10 % at typical and slow_hot).
   * - V1
     - decision_time as first planned timed the selects, which phi2 gates,
       and a latch that holds its decision made one side of each pair void.
     - serious
     - The row times the code pins from phi1e, the select delay from phi2
       is printed, and each 1 mV decision follows a period of the opposite
       decision.
     - decision_time.
   * - V2
     - A power-down that only held the start-up node low would send the
       start-up pull-up's current from avdd to avss.
     - serious
     - pd switches the pull-up off, and the datasheet states that ibias
       keeps flowing into its pin.
     - pd_current (at most 1 uA, every corner).
   * - V3
     - wake_up and the startup row could pass with a stage that never
       started, because an unbiased OTA repeats a wrong residue and the
       load pulls floating outputs to vcm.
     - serious
     - wake_up judges every conversion against the ideal residue and the
       supply current against its value in operation, and the startup post
       script fails a stage that did not start.
     - wake_up, startup and the planted fault bias_startup_held_off.
   * - V4
     - The headroom and CMFB repairs were checked only at the four CI
       corners, while their worst case is ff, 3.0 V, 85 C.
     - serious
     - pcas2 tracks pcas1, and every limits file gains the corner fast_hot.
     - every row without named corners at fast_hot, and ``make headroom``
       at five corners.
   * - V5
     - Four more configurations in series, faults that redraw every cell
       and block configurations that simulate the other blocks as
       schematics would break the CI budget.
     - minor
     - Per-cell layout targets, faults aimed at rows of few corners, the
       full check kept in signoff/inicasc.toml, and the configurations run
       at once (``make check``: inicasc.toml with eight jobs, the five block
       configurations on two lanes at a lower priority).
     - the CI time in the README.

5 Review of the plan for the macro and the back end
---------------------------------------------------

The landed stage was read and run again, and the plan for the stage as one
macro, the wiring between blocks, the code pins and the digital back end was
worked through against the netlists, the clock decks and the model pipeline.
Items W1 to W5 come from that reading. W1 and W3 are built with the drawn
MDAC and bias and hold with every leaf block drawn, and W2, W4 and W5 belong
to later work. The table gives each
case with its severity, fix and covering test or run, the planned ones marked
as such.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Once the leaves are drawn and extracted alone, the routes between
       them (summing nodes, outputs, selects, comparator clock and latch
       outputs, clocks, code pins, bias lines and vcmi) are in no netlist.
       40 fF more on each output and 20 fF more on each summing node moved
       the CMFB margin at fast_hot from 46.5 to 48.2 deg.
     - serious
     - spice/stage.spice and spice/subadc.spice carry one capacitor per
       inter-block net, sized from a floorplan of the drawn cells with the
       capacitance per um of its layer measured by layout/wire_cap.py
       (Magic, a 100 um route between avss lines). The values sit once in
       spice/wires.spice, and the decks that instantiate the blocks take
       them on their own nets from bench/routes_core.spice,
       bench/routes_array.spice and bench/routes_subadc.spice.
     - every row of signoff/inicasc.toml, and the CMFB margin at fast_hot
       recorded before and after each extraction (doc/design_notes.rst,
       section 11).
   * - W2
     - The model pipeline clocks every stage on one edge, so a back end
       timed from it would pair codes of different samples, while the
       transistor stages alternate half periods.
     - serious
     - The model pipeline follows the half-period schedule and the back end
       delays each stage's code to match.
     - planned: dec.failures on a ramp and a sine in the back end's own
       configuration.
   * - W3
     - The code pins swing to avdd and would drive the kit's 1.2 V
       standard cells with 3.0 to 3.6 V, and the kit has no level shifter.
     - serious
     - The stage gains dvdd, and the code-pin drivers of the decoder sit on
       dvdd with their gates at avdd levels. Every bench loads each pin
       with an sg13g2_inv_1 input on a 1.2 V logic supply, and the power row
       adds the dvdd power.
     - code_delay (within 20 ns of phi1e falling, every corner),
       decision_time on the comparator outputs qh and ql, and
       ``make stress``.
   * - W4
     - A stage layout that reads the leaf GDS files into one layout merges
       their same-named PCell cells, and the threshold reservoirs of subadc
       sit in no leaf.
     - serious
     - Each leaf script exposes a function that draws its cell into a given
       layout (layout/mdac.py, bias.py, strongarm.py and decoder.py do,
       while layout/ota_core.py still draws into a layout of its own), and
       the stage script will call them and place the reservoirs itself.
     - planned: LVS of the whole stage.
   * - W5
     - A fault build that redraws one leaf leaves a stage layout stale.
     - serious
     - Per-cell layout targets now (``make layout-bias``,
       ``make layout-mdac`` and ``make layout-decoder`` in the faults'
       builds), and a stage GDS that depends on every leaf script later.
     - the faults check of signoff/inicasc.toml for the leaves; planned for
       the stage.

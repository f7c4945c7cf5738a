inicasc datasheet
=================

1 Description
-------------

inicasc is the first-stage residue amplifier of a 10-bit, 10 MS/s pipeline
ADC on IHP SG13G2. It is built from sg13_hv devices on one 3.3 V supply. The
stage is a 1.5-bit flip-around MDAC. In phi1 each side samples the input on
Cs + Cf = 1 pF, and the sample is taken when phi1e opens the summing-node
switch 1 ns before phi1 ends. In phi2 Cf is flipped onto the output and Cs is
switched to refp, vcm or refn by the sub-ADC decision D, so the differential
residue settles to 2 Vin - D x 1 V with D in {-1, 0, +1}. The outputs are
shorted whenever phi2 is low, so every amplify phase starts from zero
differential.

The amplifier is a fully differential triple-cascode telescopic OTA with
tail-shared common-mode feedback, ported from "A Simplified Methodology for
Complex Analog Module Layout Generation" (section 2). doc/porting.rst gives
each change from that design and its reason. Each half of the OTA stacks
NTAIL, INPUT, NCAS1, NCAS2, PCAS2, PCAS1 and PBIAS from avss to avdd and is
sized for 200 uA, of which NTAIL carries 140 uA and the two CMFB devices
beside it the rest (spice/ota.spice). A continuous-time CMFB block of two
rppd-degenerated difference pairs with split tails compares each output with
vcm and sets the CMFB devices. A cascode bias generator fed by 20 uA on ibias
sets the bias lines and the summing-node level vcmi. The sub-ADC holds two
StrongARM comparators, whose thresholds lie at +/-0.25 V differential (thp -
thn), and a transistor decoder that drives the reference switches and the
code pins. A high level on pd powers the whole stage down (section 12).

The OTA and its CMFB block form the drawn core ota_core. Every other leaf
block, the capacitor array (mdac), the bias generator, the comparator and the
decoder included, is drawn as well (section 11), and each block has its SPICE
netlist in spice/, one block a file. The code pins leave through drivers on
a 1.2 V supply dvdd. The block diagram is given below.

::

    inp, inn ---+--------------------------> subadc ----------> dh, dl
                |          thp, thn ------->  2 x strongarm
                |          phi1e ---------->  decoder
                |                               | up, mid, down (+ complements)
                v                               v
              mdac  <--- refp, vcm, refn   Cs, Cf (cap_cmim), CMOS switches
      sump, sumn |  ^ outp, outn                phi1, phi1e, phi2
                 v  |
                ota -----------------------------------------> outp, outn
                 ^ cmfb           ^ ntail ncas1 ncas2 pcas2 pcas1 pbias
                cmfb <--- vcm    bias <--- ibias (20 uA)   bias --> vcmi --> mdac

2 Pins
------

The ports of the subcircuit stage (spice/stage.spice) are listed below with
the levels and source impedances that the stage bench (bench/stage.sp)
applies. Every pin is in the avdd domain except the code pins dh and dl, which
swing on dvdd for a back end of the kit's 1.2 V standard cells. The clocks and
pd take avdd levels.

.. list-table::
   :header-rows: 1
   :widths: 14 10 11 45 20

   * - Pin
     - Direction
     - Domain
     - Level
     - Bench source or load
   * - inp, inn
     - input
     - analog
     - 1.60 V +/- Vin/2, full scale +/-1 V differential
     - 50 ohm
   * - outp, outn
     - output
     - analog
     - residue 2 Vin - D x 1 V differential about vcm, 1.10 V to 2.10 V per
       side, read just before the next stage's phi2e falls (section 4)
     - next stage, 0.5 pF per side (section 3)
   * - refp
     - input
     - reference
     - 2.10 V
     - 10 ohm
   * - vcm
     - input
     - reference
     - 1.60 V, the output common-mode target and the mid reference
     - 10 ohm
   * - refn
     - input
     - reference
     - 1.10 V
     - 10 ohm
   * - thp, thn
     - input
     - reference
     - 1.725 V and 1.475 V, so the thresholds lie at +/-0.25 V differential
     - 1 kohm each, a ladder tap
   * - ibias
     - input
     - bias
     - 20 uA into the pin
     - current source, 10 Mohm in parallel
   * - phi1, phi1e, phi2
     - input
     - clock
     - avss to avdd, 10 MHz (section 4)
     - 50 ohm
   * - pd
     - input
     - logic
     - low in operation, high powers the stage down with the clocks stopped
       (section 12)
     - 50 ohm
   * - dh, dl
     - output
     - logic, dvdd
     - avss to dvdd, code 11, 01 and 00 for D = +1, 0 and -1, within 20 ns
       of phi1e falling (section 4)
     - one sg13g2_inv_1 input each on a 1.2 V logic supply
   * - dvdd
     - supply
     - supply
     - 1.08 V to 1.32 V (1.2 V typical), feeds only the code-pin drivers
     - 0.5 ohm
   * - avdd
     - supply
     - supply
     - 3.0 V to 3.6 V
     - 0.5 ohm
   * - avss
     - ground
     - supply
     - 0 V
     -

3 Operating conditions
----------------------

The stage is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply avdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Code-pin supply dvdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Bias current into ibias
     -
     - 20
     -
     - uA
   * - Clock frequency
     -
     - 10
     -
     - MHz
   * - Differential input
     - -1
     -
     - +1
     - V
   * - Input common mode
     -
     - 1.60
     -
     - V
   * - Load per output, next-stage Cs + Cf
     -
     - 0.5
     -
     - pF

The load is the next stage's sampling network (bench/nextstage.spice), two
125 fF cap_cmim units each for Cs and Cf on every side, behind CMOS switches
that close in phi2. In phi1 the stage bench holds its plates at vcm, and the
settling bench drives them to the opposite full-scale residue.

The sign-off rows run at the five corners below, or at those that a row
names. Passives (resistors and capacitors) follow the kit's wcs corner in the
slow corners and its bcs corner in the fast ones. fast_hot is the crossing
of fast devices, low supply and heat, where the CMFB phase margin and the
PMOS stack headroom are least.

.. list-table::
   :header-rows: 1
   :widths: 20 13 13 13 13 28

   * - Corner
     - Process
     - avdd
     - dvdd
     - Temperature
     - Passives
   * - typical
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - nominal
   * - slow_hot
     - ss
     - 3.0 V
     - 1.08 V
     - 85 C
     - wcs
   * - slow_cold
     - ss
     - 3.0 V
     - 1.08 V
     - -40 C
     - wcs
   * - fast_cold
     - ff
     - 3.6 V
     - 1.32 V
     - -40 C
     - bcs
   * - fast_hot
     - ff
     - 3.0 V
     - 1.32 V
     - 85 C
     - bcs

The noise row runs at 85 C in each corner (section 9). The crossings of the
ranges were run once outside these corners (section 7).

4 Clock timing
--------------

The clocks share a 100 ns period and have 0.3 ns linear edges (the clock
sources of the stage bench, bench/stage_clocks.spice). phi2e is not a pin of
the stage. It is the early phase of the following stage, which opens that
stage's summing switch. Their edges within one period are given below.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 44

   * - Clock
     - Falling edge
     - Rising edge
     - Function while high
   * - phi1
     - 47.2 to 47.5 ns
     - 99.7 to 100.0 ns
     - input switches closed, Cs and Cf track the input
   * - phi1e
     - 46.2 to 46.5 ns
     - 99.7 to 100.0 ns
     - summing nodes held at vcmi, comparators reset
   * - phi2
     - 97.5 to 97.8 ns
     - 50.0 to 50.3 ns
     - Cf on the output, Cs on the selected reference, output short open
   * - phi2e (next stage)
     - 96.5 to 96.8 ns
     - 50.0 to 50.3 ns
     - the next stage's summing switch closed, its Cs and Cf track the
       residue

These edges leave 2.5 ns from the fall of phi1 to the rise of phi2 and 1.9 ns
from the fall of phi2 to the rise of phi1. The sample is taken as phi1e falls,
and the comparators then evaluate. Their outputs qh and ql must settle before
phi2 rises 3.8 ns later, since the selects follow them (decision_time). The
codes on dh and dl follow the comparator outputs through drivers on dvdd,
are held until the next decision and are not gated by phi2. They settle
within 20 ns of phi1e falling (code_delay), and the back end samples them
28.5 ns after phi1e falls.

The following stage must open its summing switch at least 1 ns before phi2
falls. When phi2 falls, the feedback switch opens and the output short closes,
and the OTA runs open loop for a few hundred picoseconds. A next stage that
samples on that same edge holds the output as it is kicked away from the
residue. The load of the benches (bench/nextstage.spice) samples on phi2e in
this way, so the charge that it holds is frozen while the loop is still
closed. The benches read the input 1.5 ns before phi1e falls and the residue
at 96.4 ns, 0.1 ns before phi2e begins to fall (inicasc/post.py), which is
the value that the next stage holds.

Note that a simulation of the stage must start with phi1 and phi1e high.
With phi1 low the summing nodes and capacitor plates have no DC path, and the
operating point fails.

5 Electrical characteristics
----------------------------

The sign-off rows of the stage are given below with their limits and
figures.

.. include:: characteristics.rst

The figures were made by ``make check`` on a clean clone of commit 2f5819f,
which runs ``signoff run`` on signoff/inicasc.toml and on the five block
configurations (ota_core, mdac, bias, strongarm and decoder), and took
51 min 41 s on 8 cores. Every configuration ends SIGNOFF PASS. A clean-clone
run of commit ca89133 and one of 36a85f4, which change only documents and a
netlist comment, took 79 min 49 s and 82 min 35 s, and the values of each
give the same table below. The rows of
signoff/inicasc.toml simulate every leaf block from its extraction, with the
routes between blocks estimated (section 11.1). A block's own configuration
extracts that block alone. The open items of the pending list (section 13)
are the device-stress figures, the full-swing headroom aim, the CI time, the
stage drawn as one and the back end. The rows marked as the project's own
hold the decision time, the code-pin delay, the gain at full swing, the
power-down current, the wake-up time and the model's gain error and
settling.

The settling of the residue, the amplify-phase loop gain and the CMFB loop
gain are plotted below. Each plot prints the command, corner, netlist and
commit of the run that made it. The plots were made before the MDAC and the
bias were drawn, on the extracted core with the other blocks as schematics,
and were not made again.

.. figure:: plots/settle.png

   Differential residue after 1 V steps of both polarities, with the 0.05 %
   band, settle bench (extracted core).

.. figure:: plots/loop_dm.png

   Amplify-phase differential loop gain by a Tian probe, loop_dm bench
   (extracted core).

.. figure:: plots/loop_cm.png

   CMFB loop gain by a Tian probe in the phi1 and phi2 states, loop_cm bench
   (extracted core).

The same run prints the figures below, which no row holds. They are taken
with every leaf block extracted, apart from the CMFB share, which is read
from device currents and therefore comes from the schematic (``make share``,
before the MDAC and bias were drawn). The noise parts are given in section 9.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 10

   * - Figure (bench, netlist)
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
     - Unit
   * - CMFB share of the tail current (share, schematic, ``make share`` on
       commit 1474c6d)
     - 0.313
     - 0.307
     - 0.317
     - 0.322
     - not run
     -
   * - Differential output at the start of phi2, worse polarity (settle,
       extracted)
     - 33.5
     - 56.2
     - 54.7
     - 19.5
     - 39.1
     - mV
   * - Amplify-phase loop unity-gain frequency (loop_dm, extracted)
     - 85.0
     - 76.1
     - 94.9
     - 99.6
     - 78.0
     - MHz
   * - CMFB phase margin in phi1 / phi2 (loop_cm, extracted)
     - 55.8 / 79.9
     - 57.9 / 82.5
     - 61.8 / 85.2
     - 53.4 / 78.0
     - 48.5 / 76.0
     - deg
   * - CMFB unity-gain frequency in phi1 / phi2 (loop_cm, extracted)
     - 61.3 / 29.0
     - 50.3 / 24.0
     - 55.0 / 25.6
     - 75.1 / 35.4
     - 67.1 / 32.7
     - MHz
   * - CMFB low-frequency loop gain in phi1 / phi2 (loop_cm, extracted)
     - 92.7 / 22.7
     - 88.1 / 22.8
     - 92.9 / 18.7
     - 94.9 / 22.1
     - 88.4 / 25.5
     - dB
   * - Open-loop gain at +1 V / -1 V differential output (ota_gain,
       extracted)
     - 85.0 / 85.0
     - 77.4 / 77.4
     - 88.1 / 88.1
     - 87.4 / 87.4
     - 76.8 / 76.8
     - dB
   * - Signed output common-mode offset, mean over the input levels
       (stage, extracted)
     - -3.7
     - +7.4
     - +11.7
     - -14.4
     - -4.1
     - mV
   * - Supply power at the avdd pin (stage, extracted)
     - 2.85
     - 2.54
     - 2.57
     - 3.19
     - 2.55
     - mW
   * - Supply power at the dvdd pin (stage, extracted)
     - 0.14
     - 0.12
     - 0.12
     - 0.17
     - 0.18
     - uW
   * - Code pins within 10 % of dvdd after phi1e falls (decision,
       extracted)
     - 6.87
     - 10.26
     - 8.69
     - 4.42
     - 7.08
     - ns
   * - Select delay from phi2 rising (decision, extracted)
     - 1.42
     - 1.87
     - 1.79
     - 1.11
     - 1.39
     - ns

In phi2 the output common mode also returns to the OTA inputs through Cf,
so the CMFB's own share of the loop gain is about 20 dB there, while the
phi1 figure gives the gain that divides a bias imbalance
(doc/design_notes.rst, section 7). The decision time itself is the row
decision_time. The comparator outputs settle within 2.41 ns of phi1e
falling at 1 mV of overdrive, which leaves 1.4 ns before phi2 rises at the
worst corner, and the code pins within 10.26 ns, against the 28.5 ns at which
the back end samples them.

The pipeline_sndr row takes its figure from the model of section 10, and its
spectrum is plotted below.

.. figure:: plots/pipeline_spectrum.png

   Output spectrum of the 10-bit pipeline of stage models, pipeline bench
   (model).

The following were not run in that run: the noise bench at slow_cold and
fast_hot (the row takes noise at 85 C at the three corners it names),
mismatch samples of the stage and the decision bench at corners other than
typical, the model bench at corners other than typical and slow_hot, the
pipeline bench at corners other than typical, and the crossings of the
ranges (run outside CI, section 7).

6 Mismatch
----------

The mismatch figures below come from 20 fixed-seed samples in the run of
section 5, with every leaf block extracted. The stage figures are those of
the output_cm_mismatch row at typical, the decision figures those of
decision_time_mismatch, and the threshold figures those of the threshold row
at each of its four corners.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - Figure
     - Mean
     - Sigma
     - Worst sample
   * - Signed output common-mode offset (typical)
     - -1.6 mV
     - 11.4 mV
     - 26.74 mV of error at sample 20 (limit 50 mV)
   * - Residue offset, referred to the input (typical)
     - 0.27 mV
     - 2.01 mV
     - 4.62 mV at the largest
   * - Decision time of the comparator outputs at 1 mV overdrive
       (typical)
     - 1.721 ns
     - 0.010 ns
     - 1.736 ns at sample 14 (limit 3.0 ns)
   * - Code-pin delay at 1 mV overdrive (typical)
     - 6.864 ns
     - 0.021 ns
     - 6.901 ns at sample 13
   * - Upper comparator threshold (typical)
     - +243.8 mV
     - 10.0 mV
     -
   * - Lower comparator threshold (typical)
     - -248.9 mV
     - 14.3 mV
     -
   * - Comparator threshold error, worse comparator
     -
     -
     - 43.25 mV at slow_hot sample 13, 42.75 mV at typical, 40.75 mV at
       slow_cold and 42.25 mV at fast_cold (limit 100 mV)

The means and sigmas are taken over the samples' printed figures (post.log
of each sample in the run folder). The threshold sigmas at the other corners
lie within 0.3 mV of those at typical. The design budget of 9 mV for the
sigma of the output common mode is not met. The row is met with 23 mV to
spare, and a lower sigma would need larger CMFB mirror, drive and sink
devices, which cost the CMFB loop phase margin at fast_cold.
doc/design_notes.rst (section 2) ranks the contributors and lists the
attempts.

7 Crossings
-----------

Each block's shortest bench was run once outside CI at the crossings of the
supply, temperature and passive ranges, on the design of commit 1474c6d,
with the commands below (``make crossings`` runs all of them into
build/crossings). The threshold bench holds the sub-ADC alone and is
schematic. Every other bench simulates the extracted core with the other
blocks as schematics. No mismatch sample was run. The crossing fast_hot_low
(ff, 3.0 V, 85 C, bcs) has since become the corner fast_hot of every row and
runs in CI. The other three crossings were not run again after the pcas2,
power-down and phi2e changes.

.. code-block:: sh

   signoff sim bench/crossings.toml ota_gain loop_cm loop_dm --samples 0 -j 3 \
       --out build/cross_a
   signoff sim bench/crossings.toml stage settle startup threshold --samples 0 \
       -j 3 --out build/cross_b

The four cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 15 15 35

   * - Case
     - Process
     - avdd
     - Temperature
     - Passives
   * - slow_cold
     - ss
     - 3.0 V
     - -40 C
     - wcs
   * - fast_hot_low
     - ff
     - 3.0 V
     - 85 C
     - bcs
   * - slow_bcs
     - ss
     - 3.0 V
     - -40 C
     - bcs
   * - fast_wcs
     - ff
     - 3.6 V
     - -40 C
     - wcs

The figures that carry a limit are given below (extracted, threshold
schematic).

.. list-table::
   :header-rows: 1
   :widths: 28 20 13 13 13 13

   * - Figure (bench)
     - Limit
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - open-loop DC gain (ota_gain)
     - at least 80 dB (stretch)
     - 91.33
     - 82.04
     - 87.96
     - 92.09
   * - CMFB phase margin (loop_cm)
     - at least 45 deg
     - 60.45
     - 46.36
     - 51.44
     - 60.51
   * - amplify-phase phase margin (loop_dm)
     - at least 60 deg
     - 93.16
     - 92.16
     - 91.64
     - 90.67
   * - start-up common-mode error (startup)
     - at most 50 mV
     - 11.58
     - 3.230
     - 11.67
     - 8.831
   * - threshold error (threshold, schematic)
     - at most 100 mV
     - 2.686
     - 4.150
     - 3.662
     - 2.686
   * - residue error (stage)
     - at most 1 LSB
     - 0.0483
     - 0.0903
     - 0.0630
     - 0.0785
   * - gain error (stage)
     - at most 0.15 %
     - 0.0164
     - 0.0317
     - 0.0218
     - 0.0214
   * - output common-mode error (stage)
     - at most 50 mV
     - 11.67
     - 7.493
     - 11.78
     - 16.49
   * - settling time (settle)
     - at most 40 ns
     - 18.92
     - 20.15
     - 16.80
     - 15.91

Every figure holds at the four cases, the stretch DC gain included. The
CMFB margin is lowest at fast_hot_low, 1.4 deg above its limit. Supply
power at the avdd pin reads 2.44 to 2.45 mW at the three 3.0 V cases and
3.02 mW at fast_wcs. The noise and CMFB share benches were not run at the
crossings. doc/design_notes.rst (section 3) holds the full record, with the
bias change that lifted the DC gain at fast_hot_low from 78.7 dB.

8 Device stress
---------------

The SG13G2 process specification (HV-NMOS and HV-PMOS tables) gives VGS at
most 3.3 V (maximum, 27 C) for sg13_hv devices at L of at least 0.6 um
(NMOS) and 0.5 um (PMOS). The specification of this stage runs the supply to
3.6 V, so every gate that swings from rail to rail (switches, clock and
select drivers, comparators, the power-down switches) exceeds that maximum
at the top of the supply range. No sizing avoids it inside that range, and
the stage does not meet the kit's VGS maximum at supplies above 3.3 V.
signoff/pending lists the exceedance (stress_rating). Every device whose
gate exceeds 3.3 V is at its rated length or longer.

The stress bench (bench/stress.sp) runs the whole stage with every leaf
block extracted, ramps every level with avdd and dvdd from zero over 1 us,
and then applies +1 V and -1 V full-scale inputs in turn for eight periods.
It prints the peak Vgs, Vgd and Vds of every MOS device of the stage. The
next-stage load and the standard-cell loads of the code pins are not
counted. It ran once on the netlists of commit 743b7a9 at two corners with
the command below, which ``make stress`` runs.

.. code-block:: sh

   signoff sim bench/crossings.toml stress --corner fast_cold,fast_hot_high \
       -j 2 --out build/stress

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - fast_cold (ff, 3.6 V, -40 C)
     - ff, 3.6 V, 85 C
     - Unit
   * - MOS devices of the stage (extracted blocks split by fingers)
     - 497
     - 497
     -
   * - Devices above 3.3 V
     - 164
     - 164
     -
   * - Devices with VGS above 3.3 V
     - 161
     - 161
     -
   * - Highest peak
     - 3.703
     - 3.710
     - V
   * - Devices above 3.70 V
     - 8
     - 14
     -
   * - Devices above 3.3 V below their rated length
     - 0
     - 0
     -
   * - Code pins, highest and lowest level (dvdd 1.32 V)
     - 1.366 / -0.031
     - 1.356 / -0.014
     - V

Of the 164 devices above 3.3 V, 150 are in the sub-ADC (33 in each
comparator and 84 in the decoder), 10 are fingers of the MDAC clock
inverters and 4 are in the bias (the pd inverter, the start-up pull-up and
its series switch). The OTA core and CMFB stay below 2.65 V. Most of the 164
carry the 3.6 V rail with at most 0.1 V of switching overshoot. The highest
peaks are in the comparators' hold and holdb latches, whose nodes are kicked
a few millivolts beyond the rails at the decision: 8 devices reach 3.699 to
3.703 V at fast_cold and 14 reach up to 3.710 V at ff, 3.6 V, 85 C. No
decoder, MDAC or bias device exceeds 3.70 V. The item stays open
(stress_overshoot, section 13). At fast_cold and at ff, 3.6 V, 85 C the code
pins stay within 0.05 V of dvdd and 0.04 V of avss. The stress bench was not
run at the other corners. doc/design_notes.rst (section 4) gives the attempts
and the earlier runs.

9 Noise
-------

Noise is an estimate from .noise, because ngspice devices are silent in a
transient. The noise bench (bench/noise.sp) runs the core, MDAC and bias
from their extractions at 85 C. The sampled part is the noise across the sampling
capacitors in the phi1 state, integrated from 10 kHz to 100 GHz. The
amplify-phase part is the output noise in the phi2 state from 10 kHz to
10 GHz, referred to the input by the closed-loop gain of two. The figure of
the noise row is the root sum of squares of the two. The parts are given
below for the run of section 5.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part at 85 C, input-referred
     - typical
     - slow_hot
     - fast_cold
   * - sampled
     - 96.9 uV
     - 92.8 uV
     - 101.6 uV
   * - amplify phase
     - 87.6 uV
     - 88.7 uV
     - 89.0 uV
   * - total (noise row)
     - 130.6 uV
     - 128.4 uV
     - 135.0 uV

The worst total, 135.0 uV at fast_cold, is well inside the specification's
250 uV. slow_cold was not run, since at 85 C it is the slow_hot corner. At
27 C the model bench reads 118.7 uV at typical (section 10).

.. figure:: plots/noise.png

   Input-referred noise density of the sampling network and of the amplify
   phase, noise bench (estimate from .noise, extracted core).

10 Model
--------

model/stage.sv is a real-number SystemVerilog model of the stage for system
simulation. At each rising clock it decides the code D from the input and
its two thresholds, and returns the residue at the read instant of the
next stage, AMPLIFY_NS (46.4 ns) after phi2 rises. The target
residue is

.. code-block:: text

   T      = A0 x beta
   Vres   = (1 + Cs/Cf) x T / (1 + T) x (Vin + n) - Cs/Cf x T / (1 + T) x D x Vref + Vos

where n is a Gaussian sample of the input-referred noise. From the start of
phi2 the output waits DELAY_NS, slews at SLEW_V_PER_NS while the linear
response would ask for more, and then settles with LINEAR_TAU_NS, the time
constant of the tail of the transistor step. The outputs are shorted whenever phi2 is low, so
every step starts from zero. The noise figure is an estimate from .noise.

Every parameter is taken from a block deck at the corner of the run, with
the core, MDAC and bias extracted, by the model bench (``python3 -m inicasc.model``).
doc/design_notes.rst (section 5) gives the reading of each. The amplify
loop loads the OTA below its pole, so the open-loop gain is read from the
loop gain and lies below the 87.51 dB of the OTA alone (ota_gain). The values at
typical, from the model bench in the run of section 5, are given below.

.. list-table::
   :header-rows: 1
   :widths: 26 14 12 48

   * - Parameter
     - Typical
     - Unit
     - Source deck
   * - OPEN_LOOP_GAIN_DB
     - 84.34
     - dB
     - loop_dm.sp, loop gain at 1 kHz over FEEDBACK_FACTOR
   * - FEEDBACK_FACTOR
     - 0.4049
     -
     - loop_dm.sp, current-probe run at 1 MHz
   * - CAP_RATIO
     - 1.00000
     -
     - dac_gain.sp, with the loop gain of loop_dm.sp
   * - LINEAR_TAU_NS
     - 2.235
     - ns
     - settle.sp, fitted to the error from 2 % to 0.1 %, slower polarity
   * - SLEW_V_PER_NS
     - 0.179
     - V/ns
     - settle.sp, slower polarity
   * - DELAY_NS
     - 0.24
     - ns
     - settle.sp
   * - THRESHOLD_HIGH_V, THRESHOLD_LOW_V
     - +245.8, -247.8
     - mV
     - threshold.sp, nominal devices, the comparator extracted
   * - NOISE_UV
     - 118.7
     - uV
     - noise.sp at 27 C (estimate)
   * - OFFSET_MV
     - -0.028
     - mV
     - the stage at 0 V input, nominal devices

The model is compared with the transistor stage at typical on 16 input
levels, with its noise off. The figures are given below (model bench, run of
section 5).

.. list-table::
   :header-rows: 1
   :widths: 50 16 14 20

   * - Figure
     - Value
     - Unit
     - Limit
   * - Largest residue difference, model against transistors
       (model_agreement)
     - 0.217
     - mV
     - at most 1
   * - Settling time of the model's 1 V step against the transistors'
       (model_settling, a row of this project), typical / slow_hot
     - 0.47 / 0.29
     - %
     - at most 10
   * - Residue gain-of-two error of the model (model_gain_error, a row of
       this project)
     - 0.0156
     - %
     - at most 0.15
   * - Settling of a 1 V step to 0.05 %, model / transistors, typical
     - 18.53 / 18.62
     - ns
     -
   * - The same at slow_hot
     - 24.84 / 24.91
     - ns
     -

The model is settled at the read instant, so the agreement rests on its
static terms, and model_settling compares the steps themselves. The loop's
unity-gain frequency (85.0 MHz at typical) would give a time constant of
1.87 ns, while the tail of the transistor step falls with 2.24 ns, so the
model takes the measured one.

A 10-bit pipeline of seven 1.5-bit stage models and a 3-bit flash, with
digital correction, is driven by a coherent sine of 409 cycles in 4096
samples at 10 MS/s (0.9985 MHz, -0.5 dBFS), with the noise of every stage
on (pipeline bench, ``python3 -m inicasc.pipeline``). The first stage takes
its parameters from the same block decks, and the later stages reuse them.
Its figures are given below (model, run of section 5), and its spectrum is
plotted in section 5.

.. list-table::
   :header-rows: 1
   :widths: 50 16 14 20

   * - Figure
     - Value
     - Unit
     - Limit
   * - SNDR (pipeline_sndr)
     - 61.17
     - dB
     - at least 57 (stretch)
   * - SFDR
     - 82.6
     - dB
     -
   * - ENOB
     - 9.87
     - bits
     -

The static linearity of the model pipeline was taken once outside CI, on
commit 3ce3145, by a code-density run of 2^20 samples of a sine at 1.02 V
amplitude with the noise on (``make linearity``). The target first runs the
pipeline bench at typical, and ``python3 -m inicasc.linearity`` then takes
the parameters that the bench printed. The DNL lies between -0.044 and
+0.034 LSB and the endpoint INL between -0.060 and +0.059 LSB, with no
missing code (model).

11 Layout and area
------------------

Every leaf block is drawn with the kit's PCells, each by a short klayout.db
script that draws its cell into a given layout: the OTA and CMFB core
(layout/ota_core.py, one half-cell placed at R0 and MX), the capacitor array
with its switches (layout/mdac.py), the bias generator (layout/bias.py), the
StrongARM comparator (layout/strongarm.py, placed twice by subadc) and the
decoder with the code-pin drivers (layout/decoder.py). The last four share
the drawing primitives of layout/sheet.py. ``make layout``
writes the GDS files under build/gds, which are not kept in the repository,
and every row of signoff/inicasc.toml simulates the five extractions (Magic,
capacitance only), with the routes between blocks estimated (section 11.1).
The drawn cells are given below, with areas reported and binding nothing.

.. list-table::
   :header-rows: 1
   :widths: 16 20 16 48

   * - Cell
     - Size
     - Area
     - Arrangement
   * - ota_core
     - 57.9 x 208.0 um
     - 12035 um2
     - NTAIL, CMFB1, INPUT, CMFB2, NCAS1, NCAS2, PCAS2, PCAS1 and PBIAS
       outward from the tail line, one CMFB pair beside them, mirrored
   * - mdac
     - 115.4 x 106.6 um
     - 12305 um2
     - each side a 4 x 6 grid of 125 fF units, its four Cs and four Cf
       units in common centroid (S F F S over F S S F) inside a ring of 16
       dummies, the N array the mirror of the P array, summing-node plate
       on TopMetal1 with its pin on the east edge, switches on the west,
       lines of the opposite input along the plate tracks that cancel the
       input switches' own coupling to the plates, avss shields between
       each clock and its complement
   * - bias
     - 79.1 x 115.0 um
     - 9096 um2
     - NTAIL replicas interdigitated about the reference xreftl and PBIAS
       replicas about xn1srcb, each mirror in one orientation, rppd
       resistors straight, decoupling capacitors in one column, bias lines
       on the top edge
   * - strongarm
     - 19.1 x 33.6 um
     - 642 um2
     - halves mirrored about the vertical axis, the input units (inp, inn,
       thp, thn, two of each) in common centroid about the tail, the latch
       pair and its buffers placed by hand beside the axis, outm and outp
       crossing it once, left and right between avss shields, the MIM
       capacitors above the hold rows
   * - decoder
     - 71.0 x 107.4 um
     - 7625 um2
     - five rows of NMOS beside PMOS (code-pin drivers in a dvdd well of
       their own, clock and logic, then the up, mid and down chains), an
       avss line between every two tracks and lanes, lanes on the east
       side, ports in order along the bottom edge

Every drawn cell passes the checks below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Check
     - State
   * - DRC
     - zero errors with the kit's KLayout DRC deck (``signoff run`` on
       signoff/ota_core.toml, mdac.toml, bias.toml, strongarm.toml and
       decoder.toml)
   * - LVS
     - match with Magic and Netgen in ``signoff run``, and with the kit's
       KLayout LVS deck (``make lvs``)
   * - Latch-up and wide-metal rules
     - no LU.b or wide-metal spacing violation (``make rules``,
       layout/rules.py)
   * - Coupling of the summing node (mdac)
     - 7.906 fF to the Cs plates against 7.909 fF to the Cf plates on each
       side (extraction of the drawn array)
   * - Coupling of the inputs to the plates (mdac)
     - 0.14 fF to cs and 0.06 fF to cf and the output, own input less the
       opposite one, on each side (extraction of the drawn array)
   * - Coupling of each clock to its complement (mdac)
     - at most 2.1 fF, with avss shields between them (extraction of the
       drawn array)
   * - Latch and input-drain nodes (strongarm)
     - outm 5.33 fF and outp 5.24 fF in all, 0.99 fF between them, left
       9.10 fF and right 9.12 fF (extraction of the drawn comparator)

The drawn cells are shown below (``make plot``). A tall cell is turned by 90
degrees.

.. image:: ota_core_layout.png

.. image:: mdac_layout.png

.. image:: bias_layout.png

.. image:: strongarm_layout.png

.. image:: decoder_layout.png

11.1 Floorplan and routes between blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each block is extracted alone, so the routes between blocks are estimated
from the floorplan below until the stage is drawn as one. The blocks lie in
a row along the stage's axis, the MDAC mirrored about it so that each
summing node meets its OTA input.

::

                  top edge: phi1, phi1e, phi2, pd, dh, dl
    +-------------+---------------------+-----------+----------------+
    | subadc      | mdac (MX)           | ota_core  | bias           |
    |             | switches   arrays   |           |                |
    | comparators |            sumn ----+-> inp   | lines on its   |
    | decoder     | - - - - - - axis - -|- - - - - | top edge, led  |
    | reservoirs  |            sump ----+-> inn   | round the core |
    +-------------+---------------------+-----------+----------------+
                  bottom edge: inp, inn, refp, vcm, refn, thp, thn,
                               ibias, outp, outn
                  avdd, dvdd and avss as stripes

The route capacitance per um was measured by layout/wire_cap.py, which has
Magic extract a straight 100 um route, 0.5 um wide, between two avss lines
0.5 um away on either side, over bare substrate. It reads 0.192 fF/um on
Metal2, 0.175 fF/um on Metal3 and 0.207 fF/um on Metal4. The estimates are
kept once, in spice/wires.spice, and are placed on each net by
spice/stage.spice and spice/subadc.spice and, in the decks that instantiate
the blocks themselves, by bench/routes_core.spice, bench/routes_array.spice
and bench/routes_subadc.spice.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 34

   * - Net
     - Length
     - Layer
     - Capacitance
     - Route
   * - sump, sumn
     - 35 um
     - Metal3
     - 6.1 fF
     - MDAC top plate to OTA input, each side
   * - outp, outn
     - 190 um
     - Metal3
     - 33.2 fF
     - OTA output to the MDAC and its bottom pin, equal on both sides
   * - ntail, ncas1, ncas2, pcas2, pcas1, pbias
     - 200 um
     - Metal3
     - 35.0 fF
     - bias around the core to its bias bus, each
   * - vcmi
     - 350 um
     - Metal3
     - 61.2 fF
     - bias around the core to the summing switches
   * - vcm
     - 290 um
     - Metal3
     - 50.8 fF
     - pin to the MDAC and the CMFB
   * - inp, inn
     - 160 um
     - Metal3
     - 28.0 fF
     - pins to the MDAC and both comparators
   * - refp, refn, thp, thn
     - 110 um
     - Metal3
     - 19.2 fF
     - pins to the MDAC or the comparators
   * - ibias
     - 55 um
     - Metal3
     - 9.6 fF
     - pin to the bias
   * - pd
     - 230 um
     - Metal4
     - 47.6 fF
     - top pin past the bias to its pin
   * - phi1, phi1e, phi2
     - 160 um
     - Metal4
     - 33.1 fF
     - top pins to the MDAC and the sub-ADC
   * - up, upb, mid, midb, down, downb
     - 50 um
     - Metal2
     - 9.6 fF
     - decoder to the MDAC's switch side, each
   * - dh, dl
     - 60 um
     - Metal2
     - 11.5 fF
     - decoder to the top pins
   * - clk, qh, ql (inside subadc)
     - 40 um
     - Metal2
     - 7.7 fF
     - decoder and comparators

12 Power-down
-------------

A high level on pd powers the stage down. The clocks must first be stopped
in the sampling state (phi1 and phi1e high, phi2 low), where the
comparators sit in reset and no switch moves. pd acts in the bias alone
(spice/bias.spice). It shunts the ibias pin to avss, pulls ntail, ncas1,
ncas2 and vcmi to avss and pbias, pcas1 and pcas2 to avdd, opens a series
switch above the start-up pull-up and holds the start-up node low. With
every bias line at its rail the OTA and CMFB carry no current. A power-down
with the clocks running is not supported.

When pd falls with the clocks running, the start-up circuit restarts the
bias as after a supply ramp, because vcmi starts from avss. The clocks must
be running before pd falls. The ibias current keeps flowing into its pin
during power-down and is shunted to avss, with the pin 12 to 25 mV above
avss, so the bias source need not be switched off.

The figures below come from the CI run of section 5 (pd_current and
wake_up at the five corners) and from one crossing run.

.. list-table::
   :header-rows: 1
   :widths: 40 24 36

   * - Figure
     - Value
     - Run
   * - avdd current with pd high, worst of the five corners
     - 0.023 uA at fast_hot
     - the CI run of section 5
   * - dvdd current with pd high, worst of the five corners
     - 0.44 nA at fast_hot
     - the CI run of section 5
   * - avdd current with pd high at ff, 3.6 V, 85 C, bcs passives
     - 0.026 uA
     - ``signoff sim bench/crossings.toml powerdown --corner
       fast_hot_high``, commit 18d93e2, before the MDAC and bias were
       drawn
   * - ibias pin voltage in power-down at ff, 3.6 V, 85 C
     - 19.3 mV
     - the same run
   * - Wake-up from pd falling, worst of the five corners
     - 396 ns at slow_hot
     - the CI run of section 5

The power-down bench (bench/powerdown.sp) runs the stage for two periods,
stops the clocks in the sampling state, raises pd 50 ns later and averages
the avdd current from 2 us to 4 us. The current is still falling slowly at
the end of that window, so the figure bounds the settled value from above.
The wake-up bench (bench/wake.sp) starts in power-down, starts the clocks,
lets pd fall at 100 ns and then converts nine input levels in turn from all
three codes. The wake-up time runs from pd falling to the read of the first
conversion after which every conversion lies within 1 LSB of the ideal
residue and draws its period's avdd current within 5 % of its value in
operation (the mean over the last two periods of the run). In the CI run
of 16b8816 the first period after pd falls draws 0.38 to 0.59 mA and the second is
still off by 7 to 100 %: 1.03 to 1.67 mA at four corners against about
0.84 mA, and 0.81 mA against 0.87 mA at fast_cold. The supply current
sets the wake-up time at every corner. At slow_hot the residue of the
second period is also 1.6 LSB off and the third period still draws 15 %
over, so the stage wakes one period later there (doc/design_notes.rst,
section 10).

13 Pending rows
---------------

signoff/pending lists what is open. Every row of the six configurations is
met in the run of section 5. The open items are the device-stress figures,
the full-swing headroom aim and the parts that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Key
     - State
   * - stress_overshoot
     - At fast_cold 8 comparator devices peak at 3.699 to 3.703 V, and at
       ff, 3.6 V, 85 C 14 reach up to 3.710 V, at the decision edge of the
       hold latch, against 3.70 V (the 3.6 V rail plus 0.1 V of switching
       overshoot). It stays open after four recorded attempts and the
       drawing of the comparator, with its best figure (section 8).
   * - stress_rating
     - At the specification's 3.6 V every rail-to-rail gate exceeds the
       kit's VGS maximum of 3.3 V: 164 devices above 3.3 V, highest peak
       3.710 V (section 8). Out of reach within the specification's supply
       range.
   * - ci_time
     - The clean-clone runs took 51 min 41 s (2f5819f), 79 min 49 s
       (ca89133) and 82 min 35 s (36a85f4) on 8 cores, over the 45 minutes
       past which benches are to be shortened. The threshold and start-up
       benches were shortened and the block configurations run beside
       inicasc.toml.
   * - headroom_swing
     - At +/-1 V differential output the least stack margin above Vdsat is
       39, -35, 51, 37 and 18 mV at typical, slow_hot, slow_cold, fast_cold
       and fast_hot, against 50 mV, after three recorded attempts on pcas2.
       The open-loop gain at that swing meets its row (dc_gain_swing).
   * - stage, backend
     - Not built yet: the stage drawn as one macro with its abstract and its
       locked settling row on the whole extraction, and the digital
       error-correction back end with its flow.

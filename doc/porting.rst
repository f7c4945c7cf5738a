inicasc porting report
======================

1 Design
--------

The amplifier of inicasc is the fully differential triple-cascode telescopic
OTA of "A Simplified Methodology for Complex Analog Module Layout Generation"
(section 2), moved to IHP SG13G2. Its devices keep their roles and names. Each
half is the stack NTAIL, INPUT, NCAS1, NCAS2, PCAS2, PCAS1 and PBIAS from avss
to avdd, and the CMFB1 and CMFB2 devices share the tail node with NTAIL. NMOS
bulks are on avss and PMOS wells on avdd, as in the reference (section 2.1).
The layout is drawn from one half-cell that is placed at R0 and MX (sections
2.1 and 3). The reference gives the amplifier without its bias and
common-mode feedback (Figure 1), so the CMFB block and the bias of inicasc
are the project's own.

Where this report gives a reference size, it is read from the parameter form
of Figure 12 (section 3), which shows one example and gives no units. The
reference gives no supply voltage and no device currents.

2 Devices and supply
--------------------

The change of devices and supply is given below.

.. list-table::
   :header-rows: 1
   :widths: 14 24 26 36

   * - Item
     - Reference
     - inicasc
     - Reason
   * - Devices
     - four-terminal cells named for 1.8 V (NCH4T_1P8V, NCH4T_AF_1P8V for
       NCAS1, PCH4T_1P8V), PBIAS on a cell whose name is not legible
       (Table 1)
     - sg13_hv_nmos and sg13_hv_pmos, rated 3.3 V (spice/ota.spice)
     - The bias gives each stacked device about 0.25 to 0.3 V
       (spice/bias.spice), so seven devices take about 1.8 to 2.1 V before
       any swing. The 1.2 V sg13_lv devices therefore leave no swing at this
       depth.
   * - Supply
     - no figure
     - avdd 3.3 V, 3.0 to 3.6 V
     - At 3.0 V and -40 C the hv stack carries each output from 1.10 V to
       2.10 V (+/-0.5 V per side), and the function row with the +/-1 V
       full-scale levels is met at slow_cold (README.md, section 1).
   * - Gate length
     - INPUT at 0.2, CMFB at 0.6, NTAIL at 1.1 (Figure 12)
     - 0.5 um to 1 um (spice/ota.spice)
     - The sg13_hv Vgs rating holds only at L of at least 0.6 um (NMOS) and
       0.5 um (PMOS) (doc/design_notes.rst, section 4). NCAS2 has its drain
       on the output and is at 0.6 um. INPUT and NCAS1 stay at 0.5 um with
       their gates on bias levels below 2 V (doc/design_review.rst, R11).

3 Sizes
-------

The device sizes of spice/ota.spice are set against the reference below. Each
inicasc device is one instance per half, given as W / L in um and finger count.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 44

   * - Device
     - Reference
     - inicasc
     - Reason
   * - NTAIL
     - L 1.1, 16 fingers, W not legible
     - 112 / 1 / 8
     - 140 uA at 1.25 uA/um, so its Vdsat stays near 0.1 V and the stack
       keeps its headroom.
   * - CMFB1, CMFB2
     - W 15, L 0.6, 14 fingers (one entry for both)
     - 14 / 0.6 / 2 each
     - Each equals one CMFB mirror unit of 30 uA (the drive device xdrive in
       spice/cmfb.spice). The short L keeps the cmfb node pole high.
   * - INPUT
     - W 11, L 0.2, 16 fingers, 4 rows by 4 columns
     - 100 / 0.5 / 10
     - 200 uA at a gm/Id of about 12 gives about 2.5 mS, sized for an
       amplify loop crossing above 100 MHz. With the output compensation the
       extracted core reads 79.4 to 103.2 MHz over the corners (README.md,
       section 1).
   * - NCAS1
     - no figure
     - 60 / 0.5 / 6
     - Sees at most 0.5 V across it.
   * - NCAS2
     - no figure
     - 60 / 0.6 / 6
     - Its drain is on the output, so L is the full-rail 0.6 um.
   * - PCAS2, PCAS1
     - no figure
     - 80 / 0.5 / 8 each
     - Wide for a small Vdsat at 200 uA.
   * - PBIAS
     - no figure
     - 160 / 1 / 16
     - 200 uA at 1.25 uA/um. The long L holds the mirror ratio to the PBIAS
       replica of the bias.
   * - Tail split
     - NTAIL, CMFB1 and CMFB2 on one tail node, no currents given
     - per half NTAIL 140 uA and two CMFB devices of 30 uA under the 200 uA
       of PBIAS
     - NTAIL alone stays below PBIAS, so the CMFB devices always set the
       rest. The CMFB share of the tail current is 0.307 to 0.322 over the
       corners (schematic, ``make share``, README.md, section 1).
   * - Output compensation
     - none
     - 600 fF cap_cmim (20 x 20 um) on each output
     - In phi1 the outputs carry only parasitics, and the CMFB loop needs
       these caps for its margin with 20 kohm degeneration. The amplify
       phase loses about a quarter of its bandwidth
       (doc/design_notes.rst, section 2).

4 CMFB block
------------

The reference keeps its CMFB devices in the OTA and shows no circuit that
drives them. inicasc keeps those devices and adds the continuous-time
difference-pair block of spice/cmfb.spice, whose parts are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 40 44

   * - Part
     - inicasc
     - Reason
   * - Sense pairs
     - two NMOS pairs, outp against vcm and outn against vcm, 40 / 0.6 / 4
       each device
     - Wide, so Vgs stays near Vth and the sink keeps 0.15 V with an output
       at 1.10 V (doc/design_review.rst, R4).
   * - Degeneration
     - one rppd of 0.5 x 40 um (about 20 kohm) between the two sources of
       each pair
     - Sets the CMFB loop gain for its margin in phi1 (R2). It was halved
       from 40 kohm to divide the mismatch of the mirror and sinks
       (doc/design_notes.rst, section 2).
   * - Split tails
     - two sinks of 23 / 1 / 2 (30 uA) per pair, gates on ntail
     - Degeneration needs a sink on each source. Their drains sit 0.5 V
       above NTAIL's, so they are 1 um narrower than NTAIL density to offset
       DIBL.
   * - Load
     - self-cascode PMOS diode on the sense side (4 / 0.5 / 2 under
       16 / 0.5 / 4, the lower device in triode), mirrored 3:2 onto the
       reference side (6 / 0.5 / 3 under 24 / 0.5 / 6), diode level shift
       xshift 4 / 0.6 / 1
     - Equal mirror drain voltages hold the 3:2 ratio, and the shift puts
       the reference drains within 30 mV of the sense node, so both pair
       halves see the same drain voltage.
   * - Drive
     - the excess of the mirror sinks through xshift into xdrive (14 / 0.6
       / 2, one CMFB device) under the cascode xdcasc (10 / 0.5 / 1), whose
       gate xvsrc and xvdio set one INPUT Vgs above the OTA tail voltage
     - The drive device sees the tail voltage on its drain, as the OTA's CMFB
       devices do, so channel-length modulation gives no common-mode error.
   * - Ports
     - the drive (cmfb_drive) and the OTA's CMFB gates (cmfb_gate) are
       separate ports of ota_core, joined in spice/stage.spice
     - The CMFB loop can be broken on the extracted core (R2, T2).

5 Half-cell and placement
-------------------------

The half-cell of layout/ota_core.py differs from the reference's as given
below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 30 30

   * - Item
     - Reference
     - inicasc
     - Reason
   * - Column order
     - NTAIL, lower CMFB, INPUT, upper CMFB, NCAS1, then NCAS2, PCAS2,
       PCAS1 and PBIAS, centre-aligned (section 2.2)
     - the same order outward from the tail line, every device centred on
       one column
     - Kept. CMFB1 and CMFB2 share the centroid of INPUT.
   * - Device splits
     - rows and columns per device, three aspect ratios (sections 2.1 and
       3)
     - one row of fingers per device, one floor plan
     - One floor plan serves this stage, and area is reported, not binding.
   * - CMFB beside the column
     - none, the half-cell holds the amplifier alone
     - one sense pair with its two sinks, the rppd folded into two series
       segments, the halves of xlsense, xlsensc, xlmirc and xdrive, and the
       600 fF capacitor beyond the output track
     - DRC, LVS and extraction run on the CMFB block together with the OTA
       (doc/design_review.rst, S2).
   * - Axis devices
     - none
     - xlmir (3 fingers), xshift, xdcasc, xvsrc and xvdio, once each on the
       axis
     - An odd finger count does not split into equal halves.
   * - Orientation
     - half-cell at R0 and MX (sections 2.1 and 3)
     - half-cell at R0 and mirrored about the tail line (KLayout M0, which
       is MX)
     - Kept. The R0 copy holds half A (inp, outn) and the MX copy half B.
   * - Substrate ties
     - per-device ties, butting or separate (Table 1)
     - one p-tie strip beside the NMOS column and one on the CMFB side, an
       n-tie rail and strip at the PMOS, an n-tie in the load well on the
       axis
     - Every N+ area lies within 20 um of a tie (LU.b), measured by
       layout/rules.py.

6 Routing layers
----------------

The metals of layout/ota_core.py are set against the reference's routing
template below.

.. list-table::
   :header-rows: 1
   :widths: 14 26 30 30

   * - Connection
     - Reference
     - inicasc
     - Reason
   * - Source and drain within a device
     - Metal2, width from the device width (section 2.3)
     - Metal2 straps, even diffusion stripes to the lower strap and odd ones
       to the upper, 0.3 to 0.5 um by finger width
     - Kept on Metal2. The straps follow the PCell fingers.
   * - Between devices
     - Metal3 and Metal4, 3 to 24 um (section 2.4, Table 2)
     - Metal3 vertical lanes (0.6 um for the stack nets of the column and
       the supplies, 0.3 um otherwise), Metal4 horizontal tracks (output to the
       capacitor, avss to its bottom plate, ntail and avss along the axis)
     - Branch currents of 200 uA need no wide metal, and narrow lanes keep
       the node capacitance low.
   * - NTAIL source to avss
     - Metal5 (section 2.4)
     - the Metal2 strap of NTAIL to the p-tie strip and the Metal3 avss
       lane
     - The tie strip sits beside NTAIL, so no Metal5 is needed.
   * - Gates
     - Metal1 running horizontally between devices (section 2.4, gate
       routing)
     - poly bar with Metal1 over its contacts, a Metal2 gate strap, and a
       Metal3 lane per bias net beside the column, joined across the axis
     - The diffusion stripes of the PCells are on Metal1, so the gates
       leave each device on Metal2 and Metal3.
   * - Substrate
     - Metal1, 1 um and 2 um wide (section 2.5)
     - Metal1 on 1 um tie strips, joined to the Metal3 supply lanes
     - Kept on Metal1.
   * - Capacitor
     - none
     - top plate by TopMetal1 and TopVia1 to Metal5, then Via4 to the Metal4
       output track. Bottom plate (Metal5) by Via4 to Metal4 and the avss
       track.
     - The cap_cmim sits between Metal5 and TopMetal1.
   * - Ports
     - not given
     - labels on Metal3 in the top cell, the inputs on their Metal2 gate
       straps
     - The inputs have no lane of their own.

7 Layouts of the other leaf blocks
----------------------------------

The reference draws the amplifier alone, so the layouts of the capacitor
array (layout/mdac.py), the bias (layout/bias.py), the comparator
(layout/strongarm.py) and the decoder (layout/decoder.py) are the project's
own.
They keep the reference's approach of a short script over the kit's PCells
with tables of devices and nets, and they use the reference's template of
Metal2 straps inside a device and Metal3 and Metal4 between devices. Each
change from the reference's practice is given below with its reason.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Cell
     - Arrangement
     - Reason
   * - mdac
     - Each side a 4 x 6 grid of 125 fF cap_cmim units, four Cs and four Cf
       units in common centroid (S F F S over F S S F) in a ring of 16
       dummies with both plates on avss, the N array the mirror of the P
       array about the cell's axis.
     - The ratio Cs/Cf sets the residue gain. The centroid and the dummy
       ring cancel a linear gradient and make every active unit's
       surroundings alike, and the mirror gives both sides equal routes.
   * - mdac
     - The summing node on one TopMetal1 plate over the active units, with
       its pin on the east edge facing the core, the switches and clock
       inverters in rows on the west edge over a Metal4 channel.
     - The top plates carry the least parasitic to substrate, and the
       summing node stays short and away from the switching bottom plates.
   * - mdac
     - Lines of the opposite input along the west ends of the cs and cf
       tracks, and avss guards between the switch slots.
     - The off input switches couple each input to its plates through their
       own metal. The opposite input cancels that in the differential
       residue.
   * - bias
     - The NTAIL-density devices (l = 1 um, gates on ntail) interdigitated in
       one row about the reference xreftl, and the PBIAS-density devices
       (gates on pbias) about xn1srcb, each mirror in one orientation.
     - The replica currents follow their references within the row's
       gradient, and one orientation removes the tilt of the implants.
   * - bias
     - Straight rppd resistors in one row, the seven decoupling capacitors
       in one column, the bias lines on the top edge and ibias and pd on the
       bottom.
     - The kit's LVS reports a bent resistor at least one width longer, and
       the bias lines leave toward the core.
   * - strongarm
     - Two halves mirrored about the vertical axis, the four input devices
       split in two units each, placed in common centroid about the tail
       unit, the latch devices placed by hand beside the axis with outm and
       outp crossing it once, the MIM capacitors above the hold rows.
     - The threshold is the balance of two pairs, so a gradient or an
       unequal route shifts it. The first drawing on the row scheme of the
       bias put 67 fF on each latch node and 23 fF between them, which made
       the decision slow and history-dependent.
   * - decoder
     - Rows by chain, NMOS beside PMOS, the dvdd code-pin drivers in their
       own row and well with their own ties.
     - No device is matched. A chain's inner nets stay in its row, and the
       dvdd well stays apart from every avdd well.

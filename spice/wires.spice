*------------------------------------------------------------------------------
* wires.spice   route capacitance between blocks, from the floorplan
*------------------------------------------------------------------------------
* The blocks are extracted alone, so the routes between them are estimated
* here until the stage is drawn as one. Each value is the route length on
* the stage floorplan times the capacitance per um of its layer, for a
* 0.5 um route between avss lines 0.5 um away (layout/wire_cap.py, Magic).

* capacitance per um
.param wire_m2     = 0.192f
.param wire_m3     = 0.175f
.param wire_m4     = 0.207f

* amplifier
.param wire_sum    = {60 * wire_m3}     $ MDAC top plates to the OTA inputs, each side
.param wire_out    = {200 * wire_m3}    $ OTA outputs across the MDAC to the output pins
.param wire_bias   = {50 * wire_m3}     $ each bias line, bias to the core's bias bus
.param wire_vcmi   = {150 * wire_m3}    $ bias past the core to the summing switches
.param wire_vcm    = {200 * wire_m3}    $ vcm pin to the core and the MDAC

* signal and reference pins
.param wire_in     = {200 * wire_m3}    $ input pins to the MDAC and both comparators
.param wire_ref    = {100 * wire_m3}    $ refp and refn pins to the MDAC
.param wire_th     = {60 * wire_m3}     $ threshold pins to the comparators
.param wire_ibias  = {60 * wire_m3}     $ ibias and pd pins to the bias

* clocks, selects and codes
.param wire_clock  = {250 * wire_m4}    $ phi1, phi1e and phi2 pins along the MDAC and sub-ADC
.param wire_select = {120 * wire_m2}    $ each select, decoder to both MDAC halves
.param wire_code   = {60 * wire_m2}     $ dh and dl, decoder to the code pins
.param wire_latch  = {40 * wire_m2}     $ comparator clock and outputs inside the sub-ADC

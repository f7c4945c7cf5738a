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
.param wire_sum    = {35 * wire_m3}     $ MDAC top plates to the OTA inputs, each side
.param wire_out    = {190 * wire_m3}    $ OTA output to the MDAC and its bottom pin, both equal
.param wire_bias   = {200 * wire_m3}    $ each bias line, around the core to its bias bus
.param wire_vcmi   = {350 * wire_m3}    $ bias around the core to the summing switches
.param wire_vcm    = {290 * wire_m3}    $ bottom pin to the MDAC and the CMFB of the core

* analog pins on the bottom edge
.param wire_in     = {160 * wire_m3}    $ input pins to the MDAC and both comparators
.param wire_ref    = {110 * wire_m3}    $ refp and refn pins to the MDAC
.param wire_th     = {110 * wire_m3}    $ threshold pins to the comparators
.param wire_ibias  = {55 * wire_m3}     $ ibias pin to the bias

* clocks, pd and code pins on the top edge
.param wire_clock  = {160 * wire_m4}    $ phi1, phi1e and phi2 pins to the MDAC and sub-ADC
.param wire_pd     = {230 * wire_m4}    $ pd pin past the bias to its pin
.param wire_code   = {60 * wire_m2}     $ dh and dl, decoder to their pins

* inside the sub-ADC side
.param wire_select = {50 * wire_m2}     $ each select, decoder to the MDAC's switch side
.param wire_latch  = {40 * wire_m2}     $ comparator clock and outputs, decoder to comparators

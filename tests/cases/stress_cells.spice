*------------------------------------------------------------------------------
* stress_cells.spice   cells of the stress measurement case
*------------------------------------------------------------------------------
.subckt inverter a y vdd vss
xp       y      a      vdd    vdd    sg13_hv_pmos w=2u l=0.5u ng=1   $ rated length
xn       y      a      vss    vss    sg13_hv_nmos w=1u
+ l=0.45u ng=1
.ends inverter

.subckt buffer in out vdd vss
x1       in     mid    vdd    vss    inverter
x2       mid    out    vdd    vss    inverter
xc       out    vss    cap_cmim w=5u l=5u
.ends buffer

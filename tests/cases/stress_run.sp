* stress_run.sp   two-level netlist with known device nets
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include stress_cells.spice
.param vdd=3.6

vsupply  avdd   0      {vdd}
vin      in     0      pulse(0 {vdd} 1n 0.1n 0.1n 1n 2n)
xdut     in     out    avdd   0      buffer

* next-stage load, outside the IP
xload    out    nl     avdd   0      inverter

.control
save allv
tran 0.1n 3n
wrdata stress.dat allv
.endc
.end

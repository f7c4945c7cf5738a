* headroom_run.sp   two-level netlist of the headroom post case
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.param vdd=3.3

.subckt ota outp outn avdd avss
xntaila  tail   nt     avss   avss   sg13_hv_nmos w=112u l=1u ng=8
xpcas2b  outp   pc     y2b    avdd   sg13_hv_pmos w=80u l=0.5u ng=8
.ends ota

.subckt cmfb outp outn avdd avss
xlsense  st     sense  avdd   avdd   sg13_hv_pmos w=4u l=0.5u ng=2
xlsensc  sense  sense  st     avdd   sg13_hv_pmos w=16u l=0.5u ng=4
.ends cmfb

.subckt core outp outn avdd avss
xota     outp   outn   avdd   avss   ota
xcmfb    outp   outn   avdd   avss   cmfb
.ends core

.subckt bias avdd avss
xp2top   dio    dio    mid    mid    sg13_hv_pmos w=16u l=2u ng=2
xp2shift dio    p2     avss   rppd   w=0.5u l=27u b=0
xreftl   nref   ib     avss   avss   sg13_hv_nmos w=16u l=1u ng=2
.ends bias

vsupply  avdd   0      {vdd}
xcore    outp   outn   avdd   0      core
xbias    avdd   0      bias

* a device outside the groups, left out of the bench
xload    outp   outn   0      0      sg13_hv_nmos w=1u l=1u ng=1
.end

*------------------------------------------------------------------------------
* stage.spice   1.5-bit flip-around MDAC stage
*------------------------------------------------------------------------------
.subckt stage inp inn outp outn refp vcm refn thp thn ibias phi1 phi1e phi2 pd dh dl avdd avss

* amplifier
* sump drives the OTA input that pulls outp down, so Cf of the P side
* closes the loop from outp to sump. The CMFB drive and gate ports of the
* core are joined here.
xcore    sumn   sump   outp   outn   vcm    cmfb   cmfb   ntail  ncas1  ncas2  pcas2  pcas1  pbias  avdd  avss  ota_core
xbias    ibias  ntail  ncas1  ncas2  pcas2  pcas1  pbias  vcmi   pd     avdd   avss   bias

* sub-ADC
xsubadc  inp    inn    thp    thn    phi1e  phi2   up     upb    mid    midb   down   downb  dh  dl  avdd  avss  subadc

* capacitor array and switches
xmdac    inp    inn    sump   sumn   outp   outn   refp   vcm    refn   vcmi   up     upb    mid  midb  down  downb
+        phi1   phi1e  phi2   avdd   avss   mdac

.ends stage

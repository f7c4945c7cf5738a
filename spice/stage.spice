*------------------------------------------------------------------------------
* stage.spice   1.5-bit flip-around MDAC stage
*------------------------------------------------------------------------------
.include wires.spice

.subckt stage inp inn outp outn refp vcm refn thp thn ibias phi1 phi1e phi2 pd dh dl dvdd avdd avss

* amplifier
* sump drives the OTA input that pulls outp down, so Cf of the P side
* closes the loop from outp to sump. The CMFB drive and gate ports of the
* core are joined here.
xcore    sumn   sump   outp   outn   vcm    cmfb   cmfb   ntail  ncas1  ncas2  pcas2  pcas1  pbias  avdd  avss  ota_core
xbias    ibias  ntail  ncas1  ncas2  pcas2  pcas1  pbias  vcmi   pd     avdd   avss   bias

* sub-ADC
xsubadc  inp    inn    thp    thn    phi1e  phi2   up     upb    mid    midb   down   downb  dh  dl  dvdd  avdd  avss  subadc

* capacitor array and switches
xmdac    inp    inn    sump   sumn   outp   outn   refp   vcm    refn   vcmi   up     upb    mid  midb  down  downb
+        phi1   phi1e  phi2   avdd   avss   mdac

* routes between blocks
* One estimate a net from the stage floorplan, in wires.spice, since every
* block is extracted alone.
cwsump   sump   avss  {wire_sum}     $ 35 um Metal3, MDAC top plate to OTA input
cwsumn   sumn   avss  {wire_sum}     $ 35 um Metal3, as sump
cwoutp   outp   avss  {wire_out}     $ 190 um Metal3, OTA output to the MDAC and its pin
cwoutn   outn   avss  {wire_out}     $ 190 um Metal3, as outp
cwntail  ntail  avss  {wire_bias}    $ 200 um Metal3, bias around the core to its bus
cwncas1  ncas1  avss  {wire_bias}    $ 200 um Metal3, as ntail
cwncas2  ncas2  avss  {wire_bias}    $ 200 um Metal3, as ntail
cwpcas2  pcas2  avss  {wire_bias}    $ 200 um Metal3, as ntail
cwpcas1  pcas1  avss  {wire_bias}    $ 200 um Metal3, as ntail
cwpbias  pbias  avss  {wire_bias}    $ 200 um Metal3, as ntail
cwvcmi   vcmi   avss  {wire_vcmi}    $ 350 um Metal3, bias around the core to the summing switches
cwvcm    vcm    avss  {wire_vcm}     $ 290 um Metal3, pin to core and MDAC
cwinp    inp    avss  {wire_in}      $ 160 um Metal3, pin to MDAC and comparators
cwinn    inn    avss  {wire_in}      $ 160 um Metal3, as inp
cwrefp   refp   avss  {wire_ref}     $ 110 um Metal3, pin to MDAC
cwrefn   refn   avss  {wire_ref}     $ 110 um Metal3, as refp
cwthp    thp    avss  {wire_th}      $ 110 um Metal3, pin to comparators
cwthn    thn    avss  {wire_th}      $ 110 um Metal3, as thp
cwibias  ibias  avss  {wire_ibias}   $ 55 um Metal3, pin to bias
cwpd     pd     avss  {wire_pd}      $ 230 um Metal4, pin past the bias to its pin
cwphi1   phi1   avss  {wire_clock}   $ 160 um Metal4, pin to the MDAC
cwphi1e  phi1e  avss  {wire_clock}   $ 160 um Metal4, pin to the MDAC and sub-ADC
cwphi2   phi2   avss  {wire_clock}   $ 160 um Metal4, pin to the MDAC and sub-ADC
cwup     up     avss  {wire_select}  $ 50 um Metal2, decoder to the MDAC's switch side
cwupb    upb    avss  {wire_select}  $ 50 um Metal2, as up
cwmid    mid    avss  {wire_select}  $ 50 um Metal2, as up
cwmidb   midb   avss  {wire_select}  $ 50 um Metal2, as up
cwdown   down   avss  {wire_select}  $ 50 um Metal2, as up
cwdownb  downb  avss  {wire_select}  $ 50 um Metal2, as up
cwdh     dh     avss  {wire_code}    $ 60 um Metal2, decoder to pin
cwdl     dl     avss  {wire_code}    $ 60 um Metal2, decoder to pin

.ends stage

*------------------------------------------------------------------------------
* ota_core.spice   drawn core, OTA with its CMFB block
*------------------------------------------------------------------------------
.include ota.spice
.include cmfb.spice

* The CMFB drive and the OTA's CMFB gates are separate ports, joined one level
* up, so a bench can break the CMFB loop on the extracted core.
.subckt ota_core inp inn outp outn vcm cmfb_drive cmfb_gate ntail ncas1 ncas2 pcas2 pcas1 pbias avdd avss
xota     inp    inn    outp   outn   cmfb_gate ntail ncas1 ncas2 pcas2 pcas1 pbias avdd avss ota
xcmfb    outp   outn   vcm    cmfb_drive ntail avdd  avss  cmfb
.ends ota_core

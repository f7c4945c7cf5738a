*------------------------------------------------------------------------------
* routes_core.spice   routes of the bias lines, as in the stage
*------------------------------------------------------------------------------
.include ../spice/wires.spice
cwntail  ntail  avss  {wire_bias}
cwncas1  ncas1  avss  {wire_bias}
cwncas2  ncas2  avss  {wire_bias}
cwpcas2  pcas2  avss  {wire_bias}
cwpcas1  pcas1  avss  {wire_bias}
cwpbias  pbias  avss  {wire_bias}
cwvcmi   vcmi   avss  {wire_vcmi}
cwvcm    vcm    avss  {wire_vcm}
cwibias  ibias  avss  {wire_ibias}
cwpd     pd     avss  {wire_pd}

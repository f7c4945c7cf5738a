*------------------------------------------------------------------------------
* routes_subadc.spice   routes of the sub-ADC's nets, as in the stage
*------------------------------------------------------------------------------
.include ../spice/wires.spice
cwinp    inp    avss  {wire_in}
cwinn    inn    avss  {wire_in}
cwthp    thp    avss  {wire_th}
cwthn    thn    avss  {wire_th}
cwphi1e  phi1e  avss  {wire_clock}
cwphi2   phi2   avss  {wire_clock}
cwup     up     avss  {wire_select}
cwupb    upb    avss  {wire_select}
cwmid    mid    avss  {wire_select}
cwmidb   midb   avss  {wire_select}
cwdown   down   avss  {wire_select}
cwdownb  downb  avss  {wire_select}
cwdh     dh     avss  {wire_code}
cwdl     dl     avss  {wire_code}

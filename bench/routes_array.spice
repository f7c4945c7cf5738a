*------------------------------------------------------------------------------
* routes_array.spice   routes of the MDAC's nets, as in the stage
*------------------------------------------------------------------------------
.include ../spice/wires.spice
cwsump   sump   avss  {wire_sum}
cwsumn   sumn   avss  {wire_sum}
cwoutp   outp   avss  {wire_out}
cwoutn   outn   avss  {wire_out}
cwinp    inp    avss  {wire_in}
cwinn    inn    avss  {wire_in}
cwrefp   refp   avss  {wire_ref}
cwrefn   refn   avss  {wire_ref}
cwphi1   phi1   avss  {wire_clock}
cwphi1e  phi1e  avss  {wire_clock}
cwphi2   phi2   avss  {wire_clock}
cwup     up     avss  {wire_select}
cwupb    upb    avss  {wire_select}
cwmid    mid    avss  {wire_select}
cwmidb   midb   avss  {wire_select}
cwdown   down   avss  {wire_select}
cwdownb  downb  avss  {wire_select}

*------------------------------------------------------------------------------
* subadc.spice   1.5-bit sub-ADC, two comparators and decoder
*------------------------------------------------------------------------------
.include wires.spice

.subckt subadc inp inn thp thn phi1e phi2 up upb mid midb down downb dh dl dvdd avdd avss

* comparators
xhigh   inp inn thp thn clk qh qhb avdd avss strongarm
xlow    inp inn thn thp clk ql qlb avdd avss strongarm

* threshold tap reservoirs
xcthp   thp  avss  cap_cmim w=26u l=26u  $ 1 pF holds the 1 kohm tap against kickback
xcthn   thn  avss  cap_cmim w=26u l=26u  $ matched to xcthp

* decoder
xdecode qh ql phi1e phi2 clk up upb mid midb down downb dh dl dvdd avdd avss decoder

* routes between comparators and decoder
cwclk   clk  avss  {wire_latch}  $ 40 um Metal2, decoder to both comparators
cwqh    qh   avss  {wire_latch}  $ 40 um Metal2, comparator to decoder
cwql    ql   avss  {wire_latch}  $ 40 um Metal2, as qh

.ends subadc

*------------------------------------------------------------------------------
* subadc.spice   1.5-bit sub-ADC, two comparators and decoder
*------------------------------------------------------------------------------
.subckt subadc inp inn thp thn phi1e phi2 up upb mid midb down downb dh dl avdd avss

* comparators
xhigh   inp inn thp thn clk qh qhb avdd avss strongarm
xlow    inp inn thn thp clk ql qlb avdd avss strongarm

* threshold tap reservoirs
xcthp   thp  avss  cap_cmim w=26u l=26u  $ 1 pF holds the 1 kohm tap against kickback
xcthn   thn  avss  cap_cmim w=26u l=26u  $ matched to xcthp

* decoder
xdecode qh ql phi1e phi2 clk up upb mid midb down downb dh dl avdd avss decoder

* wire load estimates
cclk    clk  avss  10f
cqh     qh   avss  3f
cql     ql   avss  3f

.ends subadc

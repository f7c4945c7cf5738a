*------------------------------------------------------------------------------
* supplies.spice   bench supply, references, threshold taps and ibias
*------------------------------------------------------------------------------
* Only the IP draws from vsupply and vdsupply, so their two powers add up to
* the stage's own. ibias, the next-stage load and the code-pin logic have
* sources of their own.
vsupply  supply   0        {vdd}
rsupply  supply   avdd     0.5
vdsupply dsupply  0        {dvdd}
rdsupply dsupply  dvdd     0.5
vground  avss     0        0
vbench   avdd_bench 0      {vdd}

vvcm     vcm_src  0        1.6
rvcm     vcm_src  vcm      10
vrefp    refp_src 0        2.1
rrefp    refp_src refp     10
vrefn    refn_src 0        1.1
rrefn    refn_src refn     10

* ladder taps as their Thevenin equivalents
vthp     thp_src  0        1.725
rthp     thp_src  thp      1k
vthn     thn_src  0        1.475
rthn     thn_src  thn      1k

iibias   avdd_bench ibias  20u
ribias   ibias    avss     10meg

* power-down pin, low in operation
vpd      pd_src   0        0
rpd      pd_src   pd       50

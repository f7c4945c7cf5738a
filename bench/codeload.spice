*------------------------------------------------------------------------------
* codeload.spice   code pins into the back end's standard-cell inputs
*------------------------------------------------------------------------------
vdbench  dvdd_bench 0      {dvdd}
xlogdh   dh_logic dh       dvdd_bench avss  sg13g2_inv_1
xlogdl   dl_logic dl       dvdd_bench avss  sg13g2_inv_1

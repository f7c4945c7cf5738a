*------------------------------------------------------------------------------
* stage_levels.spice   ten input levels of the stage bench
*------------------------------------------------------------------------------
.include stage_clocks.spice

*------------------------------------------------------------------------------
* input levels
*------------------------------------------------------------------------------
* One level a period, changed at 60 ns into the period while the input
* switches are open. Period 0 is start-up and is not measured.
* levels (V): -1.00 -0.75 -0.50 -0.35 -0.10 0.05 0.15 0.40 0.70 1.00
vinp     inp_src  0  pwl(0 1.100
+  60n 1.100  60.3n 1.100   160n 1.100  160.3n 1.225  260n 1.225  260.3n 1.350
+ 360n 1.350 360.3n 1.425   460n 1.425  460.3n 1.550  560n 1.550  560.3n 1.625
+ 660n 1.625 660.3n 1.675   760n 1.675  760.3n 1.800  860n 1.800  860.3n 1.950
+ 960n 1.950 960.3n 2.100)
rinp     inp_src  inp      50
vinn     inn_src  0  pwl(0 2.100
+  60n 2.100  60.3n 2.100   160n 2.100  160.3n 1.975  260n 1.975  260.3n 1.850
+ 360n 1.850 360.3n 1.775   460n 1.775  460.3n 1.650  560n 1.650  560.3n 1.575
+ 660n 1.575 660.3n 1.525   760n 1.525  760.3n 1.400  860n 1.400  860.3n 1.250
+ 960n 1.250 960.3n 1.100)
rinn     inn_src  inn      50

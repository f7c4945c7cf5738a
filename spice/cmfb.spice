*------------------------------------------------------------------------------
* cmfb.spice   degenerated difference-pair CMFB with split tails
*------------------------------------------------------------------------------
.subckt cmfb outp outn vcm cmfb ntail avdd avss

* pair A, outp against vcm
xpa1     sense  outp   sa1    avss  sg13_hv_nmos w=40u  l=0.6u ng=4   $ wide, so Vgs stays near Vth and the sink keeps 0.15 V at outp = 1.10 V
xpa2     refd   vcm    sa2    avss  sg13_hv_nmos w=40u  l=0.6u ng=4   $ matched to xpa1
xra      sa1    sa2    avss   rppd  w=0.5u l=40u   b=0               $ about 20 kohm, 19 uA at 0.5 V stays inside the 30 uA sinks
xsa1     sa1    ntail  avss   avss  sg13_hv_nmos w=23u  l=1u   ng=2   $ split tail, 30 uA, 1 um narrower than NTAIL density, as its drain sits 0.5 V higher
xsa2     sa2    ntail  avss   avss  sg13_hv_nmos w=23u  l=1u   ng=2   $ matched to xsa1

* pair B, outn against vcm
xpb1     sense  outn   sb1    avss  sg13_hv_nmos w=40u  l=0.6u ng=4   $ matched to xpa1
xpb2     refd   vcm    sb2    avss  sg13_hv_nmos w=40u  l=0.6u ng=4   $ matched to xpa1
xrb      sb1    sb2    avss   rppd  w=0.5u l=40u   b=0               $ matched to xra
xsb1     sb1    ntail  avss   avss  sg13_hv_nmos w=23u  l=1u   ng=2   $ matched to xsa1
xsb2     sb2    ntail  avss   avss  sg13_hv_nmos w=23u  l=1u   ng=2   $ matched to xsa1

* load
* The sense current is mirrored 3:2 onto the reference side and the excess
* sinks in the diode that sets the OTA's CMFB devices, so a rising output
* common mode raises the cmfb node. The mirror is a self-cascode. Each lower
* device shares the sense gate with its cascode, so it runs in triode, about
* 0.2 V below its Vdsat, and the pair acts as one long device whose drain
* sits at the same voltage on both sides. The ratio stays 3:2 and the drop
* is small, so the sense node stays above the pair's triode edge.
xlsense  senset sense  avdd   avdd  sg13_hv_pmos w=4u   l=0.5u ng=2   $ 60 uA at about 0.35 V overdrive, small to keep the sense pole away from the CM loop crossover
xlsensc  sense  sense  senset avdd  sg13_hv_pmos w=16u  l=0.5u ng=4   $ four times the W/L of xlsense, which runs in triode below it
xlmir    mirt   sense  avdd   avdd  sg13_hv_pmos w=6u   l=0.5u ng=3   $ 1.5 units, 90 uA
xlmirc   refd   sense  mirt   avdd  sg13_hv_pmos w=24u  l=0.5u ng=6   $ 1.5 units of xlsensc
xshift   refd   refd   cmfb   avss  sg13_hv_nmos w=4u   l=0.6u ng=1   $ level shift, holds refd near the sense node so the pairs see equal drain voltages
xdcasc   cmfb   vcasc  mirror avss  sg13_hv_nmos w=10u  l=0.5u ng=1   $ near INPUT density, puts the drive drain near the OTA tail voltage
xdrive   mirror cmfb   avss   avss  sg13_hv_nmos w=14u  l=0.6u ng=2   $ one CMFB device, 30 uA, sets each of the four in the OTA

* cascode gate
* The drive device must see the OTA tail voltage on its drain, or its
* channel-length modulation becomes an output common-mode error.
xvsrc    vcasc  sense  avdd   avdd  sg13_hv_pmos w=2u   l=1u   ng=1   $ a quarter of xlsense in W/L, 15 uA
xvdio    vcasc  vcasc  avss   avss  sg13_hv_nmos w=1.6u l=1u   ng=1   $ as the bias vcmi diode at 15 uA, INPUT Vgs plus the tail voltage

.ends cmfb

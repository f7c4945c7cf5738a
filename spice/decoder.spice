*------------------------------------------------------------------------------
* decoder.spice   Sub-ADC decoder, select drivers and comparator clock
*------------------------------------------------------------------------------
.subckt decoder qh ql phi1e phi2 clk up upb mid midb down downb dh dl dvdd avdd avss

* comparator clock
xclkp   clk     phi1e   avdd    avdd  sg13_hv_pmos w=8u   l=0.5u ng=2  $ two tails and eight precharge gates, about 40 fF
xclkn   clk     phi1e   avss    avss  sg13_hv_nmos w=4u   l=0.6u ng=2  $ fall close to the rise

* decision complements
xqhbp   qhb     qh      avdd    avdd  sg13_hv_pmos w=6u   l=0.5u ng=1  $ drives about 20 um of select and code gates
xqhbn   qhb     qh      avss    avss  sg13_hv_nmos w=3u   l=0.6u ng=1  $ drives about 20 um of select and code gates
xqlbp   qlb     ql      avdd    avdd  sg13_hv_pmos w=6u   l=0.5u ng=1  $ matched to xqhbp
xqlbn   qlb     ql      avss    avss  sg13_hv_nmos w=1u   l=0.6u ng=1  $ slow fall, so the dl logic node dips less below avss

* phi2 complement for the stack pull-downs
xp2bp   phi2b   phi2    avdd    avdd  sg13_hv_pmos w=2u   l=0.5u ng=1  $ six small gates
xp2bn   phi2b   phi2    avss    avss  sg13_hv_nmos w=1u   l=0.6u ng=1  $ six small gates

* up select gate
* In each select stack the phi2 device sits at the output end, and every
* inner node is held at avss while phi2 is low. A floating inner node was
* kicked to -0.8 V by the falling phi2 edge and held there by its junction,
* which put 4.3 V across the device above it.
xupap   upb_int qh      avdd    avdd  sg13_hv_pmos w=2u   l=0.5u ng=1  $ drives the two select predrivers
xupbp   upb_int phi2    avdd    avdd  sg13_hv_pmos w=2u   l=0.5u ng=1  $ drives the two select predrivers
xupbn   upb_int phi2    up_s1   avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ series pair, twice the inverter width
xupan   up_s1   qh      avss    avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ series pair, twice the inverter width
xupk1   up_s1   phi2b   avss    avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ inner node to avss in phi1, wide against gate kicks

* mid select gate
xmidap  midb_int ql     avdd    avdd  sg13_hv_pmos w=2u   l=0.5u ng=1  $ drives the two select predrivers
xmidbp  midb_int qhb    avdd    avdd  sg13_hv_pmos w=2u   l=0.5u ng=1  $ drives the two select predrivers
xmidcp  midb_int phi2   avdd    avdd  sg13_hv_pmos w=2u   l=0.5u ng=1  $ drives the two select predrivers
xmidcn  midb_int phi2   mid_s1  avss  sg13_hv_nmos w=3u   l=0.6u ng=1  $ stack of three, three times the inverter width
xmidan  mid_s1  ql      mid_s2  avss  sg13_hv_nmos w=3u   l=0.6u ng=1  $ stack of three
xmidbn  mid_s2  qhb     avss    avss  sg13_hv_nmos w=3u   l=0.6u ng=1  $ stack of three
xmidk1  mid_s1  phi2b   avss    avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ inner node to avss in phi1, wide against gate kicks
xmidk2  mid_s2  phi2b   avss    avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ inner node to avss in phi1, wide against gate kicks

* down select gate
xdownap downb_int qlb   avdd    avdd  sg13_hv_pmos w=2u   l=0.5u ng=1  $ drives the two select predrivers
xdownbp downb_int qhb   avdd    avdd  sg13_hv_pmos w=2u   l=0.5u ng=1  $ drives the two select predrivers
xdowncp downb_int phi2  avdd    avdd  sg13_hv_pmos w=2u   l=0.5u ng=1  $ drives the two select predrivers
xdowncn downb_int phi2  down_s1 avss  sg13_hv_nmos w=3u   l=0.6u ng=1  $ stack of three
xdownan down_s1 qlb     down_s2 avss  sg13_hv_nmos w=3u   l=0.6u ng=1  $ stack of three
xdownbn down_s2 qhb     avss    avss  sg13_hv_nmos w=3u   l=0.6u ng=1  $ stack of three
xdownk1 down_s1 phi2b   avss    avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ inner node to avss in phi1, wide against gate kicks
xdownk2 down_s2 phi2b   avss    avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ inner node to avss in phi1, wide against gate kicks

* true-phase predrivers
xupip   up_int  upb_int avdd    avdd  sg13_hv_pmos w=4u   l=0.5u ng=1  $ a quarter of the final driver
xupin   up_int  upb_int avss    avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ a quarter of the final driver
xmidip  mid_int midb_int avdd   avdd  sg13_hv_pmos w=4u   l=0.5u ng=1  $ a quarter of the final driver
xmidin  mid_int midb_int avss   avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ a quarter of the final driver
xdownip down_int downb_int avdd avdd  sg13_hv_pmos w=4u   l=0.5u ng=1  $ a quarter of the final driver
xdownin down_int downb_int avss avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ a quarter of the final driver

* select drivers
xupp    up      upb_int avdd    avdd  sg13_hv_pmos w=16u  l=0.5u ng=4  $ 0.2 pF of switch gates in about 1 ns
xupn    up      upb_int avss    avss  sg13_hv_nmos w=8u   l=0.6u ng=2  $ 0.2 pF of switch gates in about 1 ns
xupbp2  upb     up_int  avdd    avdd  sg13_hv_pmos w=16u  l=0.5u ng=4  $ same load as up
xupbn2  upb     up_int  avss    avss  sg13_hv_nmos w=8u   l=0.6u ng=2  $ same load as up
xmidp   mid     midb_int avdd   avdd  sg13_hv_pmos w=16u  l=0.5u ng=4  $ same load as up
xmidn   mid     midb_int avss   avss  sg13_hv_nmos w=8u   l=0.6u ng=2  $ same load as up
xmidbp2 midb    mid_int avdd    avdd  sg13_hv_pmos w=16u  l=0.5u ng=4  $ same load as up
xmidbn2 midb    mid_int avss    avss  sg13_hv_nmos w=8u   l=0.6u ng=2  $ same load as up
xdownp  down    downb_int avdd  avdd  sg13_hv_pmos w=16u  l=0.5u ng=4  $ same load as up
xdownn  down    downb_int avss  avss  sg13_hv_nmos w=8u   l=0.6u ng=2  $ same load as up
xdownbp2 downb  down_int avdd   avdd  sg13_hv_pmos w=16u  l=0.5u ng=4  $ same load as up
xdownbn2 downb  down_int avss   avss  sg13_hv_nmos w=8u   l=0.6u ng=2  $ same load as up

* code logic
* dh is qh and dl is qh or ql, formed at avdd levels from the complements.
xdhp    dha     qhb     avdd    avdd  sg13_hv_pmos w=2u   l=0.5u ng=1  $ one small gate load
xdhn    dha     qhb     avss    avss  sg13_hv_nmos w=1u   l=0.6u ng=1  $ as xdhp
xdlap   dla     qhb     avdd    avdd  sg13_hv_pmos w=2u   l=0.5u ng=1  $ one small gate load
xdlbp   dla     qlb     avdd    avdd  sg13_hv_pmos w=2u   l=0.5u ng=1  $ as xdlap
* The qlb device sits at the output end. With the qhb device there, its
* channel coupled each dl edge into qhb.
xdlbn   dla     qlb     dl_s1   avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ series pair, twice the inverter width
xdlan   dl_s1   qhb     avss    avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ series pair, twice the inverter width
xdlk    dl_s1   qh      avss    avss  sg13_hv_nmos w=2u   l=0.6u ng=1  $ drains the stack charge as it turns off, so dla stays at avss

* code-pin buffers on dvdd
* dh and dl swing on dvdd for the 1.2 V back end, which has no level shifter.
* The first inverter takes avdd levels, and its PMOS is held off with its
* gate above its dvdd source. The second sees dvdd alone on its gates, so the
* avdd edges no longer reach the pins. The first inverter's NMOS is long: a
* fast fall at its output coupled through the gate-drain overlap of the
* second inverter into the lightly loaded pin, which dipped 0.25 V below avss
* as it rose. The pins have until the back end samples them, 28.5 ns after
* phi1e falls.
xdh1p   dhb     dha     dvdd    dvdd  sg13_hv_pmos w=2u   l=0.5u ng=1  $ 1.08 V of gate drive at slow corners, drives the second stage only
xdh1n   dhb     dha     avss    avss  sg13_hv_nmos w=0.3u l=3u   ng=1  $ full avdd on the gate, weak to limit the pin dip
xdh2p   dh      dhb     dvdd    dvdd  sg13_hv_pmos w=6u   l=0.5u ng=1  $ 1.08 V of gate drive at slow corners, a standard-cell input and its route
xdh2n   dh      dhb     avss    avss  sg13_hv_nmos w=4u   l=0.6u ng=1  $ 1.08 V of gate drive at slow corners
xdl1p   dlb     dla     dvdd    dvdd  sg13_hv_pmos w=2u   l=0.5u ng=1  $ as xdh1p
xdl1n   dlb     dla     avss    avss  sg13_hv_nmos w=0.3u l=3u   ng=1  $ as xdh1n
xdl2p   dl      dlb     dvdd    dvdd  sg13_hv_pmos w=6u   l=0.5u ng=1  $ as xdh2p
xdl2n   dl      dlb     avss    avss  sg13_hv_nmos w=4u   l=0.6u ng=1  $ as xdh2n

.ends decoder

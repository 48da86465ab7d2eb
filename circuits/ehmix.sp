* even-harmonic additive mixer
.subckt ehmix rf_p rf_n lo_p lo_n clk vgp vgn vsink ibias pd vdd vss

* summing network
* 61 ohm LO leg against 500 ohm RF leg, a resistor ratio of 0.122 and a summing weight of 0.109.
* The light chopped front end loads the summing nodes far less than the first cut's 480 um2 pairs,
* so the weight sits below the plan's 0.12 to give the design slope, 12 uA of mean bridge current
* at 125 mV with 10 uA into ibias (mixer bench at tt).
XRLAP lo_p sap vss rsil w=4u l=34u ; 61 ohm LO leg
XRFAP rf_p sap vss rsil w=4u l=285u ; 500 ohm RF leg, ratio 0.122
XRLAN lo_n san vss rsil w=4u l=34u ; 61 ohm LO leg
XRFAN rf_n san vss rsil w=4u l=285u ; 500 ohm RF leg, ratio 0.122
* comparator B sees RF minus LO
XRLBP lo_n sbp vss rsil w=4u l=34u ; 61 ohm LO leg
XRFBP rf_p sbp vss rsil w=4u l=285u ; 500 ohm RF leg, ratio 0.122
XRLBN lo_p sbn vss rsil w=4u l=34u ; 61 ohm LO leg
XRFBN rf_n sbn vss rsil w=4u l=285u ; 500 ohm RF leg, ratio 0.122

* clock conditioning
* The chop phases lag clk by the loaded stage, so hold is up before either chopper switches.
XMK1P ck1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ; small load on the quantizer clock
XMK1N ck1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u
XMK2P ck2 ck1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMK2N ck2 ck1 vss vss sg13_lv_nmos w=1u l=0.13u
XMK3P ck3 ck2 vdd vdd sg13_lv_pmos w=1u l=0.13u ; weak, with XCK3 about 0.3 ns
XMK3N ck3 ck2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XCK3 ck3 vss cap_cmim w=4.5u l=4.5u ; 30 fF, chop phases lag hold
XMK4P ck4 ck3 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMK4N ck4 ck3 vss vss sg13_lv_nmos w=1u l=0.13u
XMC0P c0 ck4 vdd vdd sg13_lv_pmos w=6u l=0.13u ; eight chopper gates of each comparator, about 130 fF
XMC0N c0 ck4 vss vss sg13_lv_nmos w=3u l=0.13u
XMC1P c1 c0 vdd vdd sg13_lv_pmos w=6u l=0.13u ; as XMC0P
XMC1N c1 c0 vss vss sg13_lv_nmos w=3u l=0.13u

* hold window
* A starved stage delays clk by about 3 ns, longer than the comparator takes to follow a chop
* edge and far short of the next LO zero crossing, 15 ns after the edge.
XMT1P st1 vbp vdd vdd sg13_lv_pmos w=22.5u l=2u ng=2 ; 10 uA, a quarter of XMB2
XMT2P sd ck2 st1 vdd sg13_lv_pmos w=1u l=0.13u
XMT2N sd ck2 st2 vss sg13_lv_nmos w=0.5u l=0.13u
XMT1N st2 ibias vss vss sg13_lv_nmos w=2u l=2u ; 10 uA, one bias unit
XCSD sd vss cap_cmim w=6.5u l=6.5u ; 60 fF, 3 to 4 ns at 10 uA
XMT3P ckd sd vdd vdd sg13_lv_pmos w=1u l=0.13u
XMT3N ckd sd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMT4P ckdb ckd vdd vdd sg13_lv_pmos w=1u l=0.13u
XMT4N ckdb ckd vss vss sg13_lv_nmos w=0.5u l=0.13u
* hold is clk XOR the delayed clk, from three NAND gates
XMX1A xa ck2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMX1B xa ckdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMX1C xa ck2 xam vss sg13_lv_nmos w=2u l=0.13u
XMX1D xam ckdb vss vss sg13_lv_nmos w=2u l=0.13u
XMX2A xb ck1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMX2B xb ckd vdd vdd sg13_lv_pmos w=1u l=0.13u
XMX2C xb ck1 xbm vss sg13_lv_nmos w=2u l=0.13u
XMX2D xbm ckd vss vss sg13_lv_nmos w=2u l=0.13u
XMX3A hold xa vdd vdd sg13_lv_pmos w=3u l=0.13u ; four latch gates and holdb
XMX3B hold xb vdd vdd sg13_lv_pmos w=3u l=0.13u
XMX3C hold xa xhm vss sg13_lv_nmos w=4u l=0.13u
XMX3D xhm xb vss vss sg13_lv_nmos w=4u l=0.13u
XMH1P holdb hold vdd vdd sg13_lv_pmos w=4u l=0.13u ; four latch gates
XMH1N holdb hold vss vss sg13_lv_nmos w=2u l=0.13u

* comparators, A on RF plus LO, B on RF minus LO
* B takes the chop phases the other way round, so that at every LO zero crossing both
* comparators decide on the same internal edge and their bridges switch together.
XCMPA sap san ap an c0 c1 hold holdb ibias pd vdd vss comparator
XCMPB sbp sbn bp bn c1 c0 hold holdb ibias pd vdd vss comparator

* bias
XMB0 ibias ibias vss vss sg13_lv_nmos w=2u l=2u ; unit diode, 10 uA from the bias block
XMB1 vbp ibias vss vss sg13_lv_nmos w=8u l=2u ng=4 ; four units, so that the source gate line settles within the wake-up time
XMB2 vbp vbp vdd vdd sg13_lv_pmos w=90u l=2u ng=6 ; 40 uA, 1/7.7 of a source

* switch rails, one set a bridge
* The switches run in saturation, so a source node stays put whichever virtual ground takes
* its current. The PMOS switch gates fall to vpl and the NMOS gates rise to vnh. Each rail is a
* replica switch, diode-connected at about the switch's current density, above a drop device
* that shares its gate and runs in triode. The replica sets the source node one drop below vdd
* (and the sink node one drop above ground) whatever the corner, and the drop follows the
* steering devices' Vdsat. Each bridge has its own rails, because a rail shared by both bridges
* carried one bridge's edges into the other and compressed the transfer. The switch gates pump
* about 7 uA of the 40 uA into vpl at 25 MHz, which the replica's width allows for.
XMB3A vpla ibias vss vss sg13_lv_nmos w=8u l=2u ng=4 ; 40 uA, four bias units
XMRPA vpla vpla tpa vdd sg13_lv_pmos w=16u l=0.13u ng=2 ; replica switch, 33 uA at tt, 1.3 times the switch's density
XMDPA tpa vpla vdd vdd sg13_lv_pmos w=11.4u l=2u ; drop near 0.25 V at tt, source geometry
XCPLA vpla vdd cap_cmim w=51.6u l=51.6u ; 4 pF absorbs the switch gate charge
XMB5A vnha vbp vdd vdd sg13_lv_pmos w=45u l=2u ng=3 ; 20 uA, half of XMB2
XMRNA vnha vnha tna vss sg13_lv_nmos w=1.8u l=0.13u ; replica switch, 19 uA at tt, 1.1 times the switch's density
XMDNA tna vnha vss vss sg13_lv_nmos w=0.15u l=0.3u ; drop, short so that it varies less over the corners than the sink
XCNHA vnha vss cap_cmim w=36.5u l=36.5u ; 2 pF, so that the rail is up 400 ns after wake-up at ss_cold
XMB3B vplb ibias vss vss sg13_lv_nmos w=8u l=2u ng=4 ; 40 uA, four bias units
XMRPB vplb vplb tpb vdd sg13_lv_pmos w=16u l=0.13u ng=2 ; as XMRPA
XMDPB tpb vplb vdd vdd sg13_lv_pmos w=11.4u l=2u ; as XMDPA
XCPLB vplb vdd cap_cmim w=51.6u l=51.6u ; 4 pF absorbs the switch gate charge
XMB5B vnhb vbp vdd vdd sg13_lv_pmos w=45u l=2u ng=3 ; 20 uA, half of XMB2
XMRNB vnhb vnhb tnb vss sg13_lv_nmos w=1.8u l=0.13u ; as XMRNA
XMDNB tnb vnhb vss vss sg13_lv_nmos w=0.15u l=0.3u ; as XMDNA
XCNHB vnhb vss cap_cmim w=36.5u l=36.5u ; as XCNHA

* drivers, bridge A
* Each switch closes on the first of the two latch edges and opens on the last, so a source or
* sink always has a path and splits its current evenly while both switches conduct.
XMIA1P apb ap vdd vdd sg13_lv_pmos w=1u l=0.13u ; small, so that the complement lags and the opening edge comes last
XMIA1N apb ap vss vss sg13_lv_nmos w=0.5u l=0.13u
XMIA2P anb an vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIA2N anb an vss vss sg13_lv_nmos w=0.5u l=0.13u
* NOR down to vpl for the PMOS switch gates, strong pull-down so the closing switch leads
XMRA1A gpa1m ap vdd vdd sg13_lv_pmos w=3u l=0.13u ; weak series pull-up, the opening edge
XMRA1B gpa1 anb gpa1m vdd sg13_lv_pmos w=3u l=0.13u
XMRA1C gpa1 ap vpla vss sg13_lv_nmos w=6u l=0.13u ; strong pull-down, the closing edge
XMRA1D gpa1 anb vpla vss sg13_lv_nmos w=6u l=0.13u
XMRA2A gpa2m an vdd vdd sg13_lv_pmos w=3u l=0.13u
XMRA2B gpa2 apb gpa2m vdd sg13_lv_pmos w=3u l=0.13u
XMRA2C gpa2 an vpla vss sg13_lv_nmos w=6u l=0.13u
XMRA2D gpa2 apb vpla vss sg13_lv_nmos w=6u l=0.13u
* NAND up to vnh for the NMOS switch gates, strong pull-up so the closing switch leads
XMDA1A gna1 ap vnha vdd sg13_lv_pmos w=10u l=0.13u ; strong pull-up, the closing edge
XMDA1B gna1 anb vnha vdd sg13_lv_pmos w=10u l=0.13u
XMDA1C gna1 ap gna1m vss sg13_lv_nmos w=2u l=0.13u ; weak series pull-down, the opening edge
XMDA1D gna1m anb vss vss sg13_lv_nmos w=2u l=0.13u
XMDA2A gna2 an vnha vdd sg13_lv_pmos w=10u l=0.13u
XMDA2B gna2 apb vnha vdd sg13_lv_pmos w=10u l=0.13u
XMDA2C gna2 an gna2m vss sg13_lv_nmos w=2u l=0.13u
XMDA2D gna2m apb vss vss sg13_lv_nmos w=2u l=0.13u

* H-bridge A
XMSA psa vbp vdd vdd sg13_lv_pmos w=694.5u l=2u ng=48 ; 314 uA at tt, Vdsat near 0.15 V
XMPA1 vgp gpa1 psa vdd sg13_lv_pmos w=192u l=0.13u ng=24 ; wide for a Vdsat near 0.13 V
XMPA2 vgn gpa2 psa vdd sg13_lv_pmos w=192u l=0.13u ng=24 ; as XMPA1
XMNA1 vgp gna1 nsa vss sg13_lv_nmos w=32u l=0.13u ng=4 ; Vdsat near 0.13 V, small gate charge on vnh
XMNA2 vgn gna2 nsa vss sg13_lv_nmos w=32u l=0.13u ng=4 ; as XMNA1
XMKA nsa vsink vss vss sg13_lv_nmos w=62.8u l=2u ng=32 ; 31.4 sink units, the ratio the input CM loop is built for

* drivers, bridge B
* Each switch closes on the first of the two latch edges and opens on the last, so a source or
* sink always has a path and splits its current evenly while both switches conduct.
XMIB1P bpb bp vdd vdd sg13_lv_pmos w=1u l=0.13u ; small, so that the complement lags and the opening edge comes last
XMIB1N bpb bp vss vss sg13_lv_nmos w=0.5u l=0.13u
XMIB2P bnb bn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIB2N bnb bn vss vss sg13_lv_nmos w=0.5u l=0.13u
* NOR down to vpl for the PMOS switch gates, strong pull-down so the closing switch leads
XMRB1A gpb1m bp vdd vdd sg13_lv_pmos w=3u l=0.13u ; weak series pull-up, the opening edge
XMRB1B gpb1 bnb gpb1m vdd sg13_lv_pmos w=3u l=0.13u
XMRB1C gpb1 bp vplb vss sg13_lv_nmos w=6u l=0.13u ; strong pull-down, the closing edge
XMRB1D gpb1 bnb vplb vss sg13_lv_nmos w=6u l=0.13u
XMRB2A gpb2m bn vdd vdd sg13_lv_pmos w=3u l=0.13u
XMRB2B gpb2 bpb gpb2m vdd sg13_lv_pmos w=3u l=0.13u
XMRB2C gpb2 bn vplb vss sg13_lv_nmos w=6u l=0.13u
XMRB2D gpb2 bpb vplb vss sg13_lv_nmos w=6u l=0.13u
* NAND up to vnh for the NMOS switch gates, strong pull-up so the closing switch leads
XMDB1A gnb1 bp vnhb vdd sg13_lv_pmos w=10u l=0.13u ; strong pull-up, the closing edge
XMDB1B gnb1 bnb vnhb vdd sg13_lv_pmos w=10u l=0.13u
XMDB1C gnb1 bp gnb1m vss sg13_lv_nmos w=2u l=0.13u ; weak series pull-down, the opening edge
XMDB1D gnb1m bnb vss vss sg13_lv_nmos w=2u l=0.13u
XMDB2A gnb2 bn vnhb vdd sg13_lv_pmos w=10u l=0.13u
XMDB2B gnb2 bpb vnhb vdd sg13_lv_pmos w=10u l=0.13u
XMDB2C gnb2 bn gnb2m vss sg13_lv_nmos w=2u l=0.13u
XMDB2D gnb2m bpb vss vss sg13_lv_nmos w=2u l=0.13u

* H-bridge B
XMSB psb vbp vdd vdd sg13_lv_pmos w=694.5u l=2u ng=48 ; 314 uA at tt, Vdsat near 0.15 V
XMPB1 vgp gpb1 psb vdd sg13_lv_pmos w=192u l=0.13u ng=24 ; wide for a Vdsat near 0.13 V
XMPB2 vgn gpb2 psb vdd sg13_lv_pmos w=192u l=0.13u ng=24 ; as XMPB1
XMNB1 vgp gnb1 nsb vss sg13_lv_nmos w=32u l=0.13u ng=4 ; Vdsat near 0.13 V, small gate charge on vnh
XMNB2 vgn gnb2 nsb vss sg13_lv_nmos w=32u l=0.13u ng=4 ; as XMNB1
XMKB nsb vsink vss vss sg13_lv_nmos w=62.8u l=2u ng=32 ; 31.4 sink units, the ratio the input CM loop is built for

* power-down clamps
* small, the header has already cut vdd
XMZ1 gpa1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
XMZ2 gpa2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
XMZ3 gna1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
XMZ4 gna2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
XMZ5 gpb1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
XMZ6 gpb2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
XMZ7 gnb1 pd vss vss sg13_lv_nmos w=0.3u l=0.13u
XMZ8 gnb2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* wire estimates
cw_sap sap vss 10f
cw_san san vss 10f
cw_sbp sbp vss 10f
cw_sbn sbn vss 10f
cw_vgp vgp vss 20f
cw_vgn vgn vss 20f
cw_vsink vsink vss 20f
cw_vbp vbp vss 10f
cw_clk clk vss 5f
cw_c0 c0 vss 20f
cw_c1 c1 vss 20f
cw_hold hold vss 15f
cw_holdb holdb vss 15f

* stack nodes, diffusion and wire estimate
* With only their devices' junctions on them, loop decks stopped on a time step too small at xbm.
cw_xam xam vss 1f
cw_xbm xbm vss 1f
cw_xhm xhm vss 1f
cw_gpa1m gpa1m vss 1f
cw_gpa2m gpa2m vss 1f
cw_gna1m gna1m vss 1f
cw_gna2m gna2m vss 1f
cw_gpb1m gpb1m vss 1f
cw_gpb2m gpb2m vss 1f
cw_gnb1m gnb1m vss 1f
cw_gnb2m gnb2m vss 1f
.ends ehmix

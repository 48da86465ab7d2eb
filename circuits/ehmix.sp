* even-harmonic additive mixer
.subckt ehmix rf_p rf_n lo_p lo_n vgp vgn vsink ibias pd vdd vss

* summing network
* 61 ohm LO leg against 415 ohm RF leg, a resistor ratio of 0.147. The comparators' front end, the
* bridges' response to the virtual-ground bump and the loop's compression between 50 and 100 mV
* take about 18 % of the conversion gain, so the ratio sits above the plan's 0.12 to put the typical
* slope on the design value (loop bench at tt: slope 0.973 at 0.143, corrected for quantization).
XRLAP lo_p sap vss rsil w=4u l=34u ; 61 ohm LO leg
XRFAP rf_p sap vss rsil w=4u l=237u ; 415 ohm RF leg, ratio 0.147
XRLAN lo_n san vss rsil w=4u l=34u ; 61 ohm LO leg
XRFAN rf_n san vss rsil w=4u l=237u ; 415 ohm RF leg, ratio 0.147
* comparator B sees RF minus LO
XRLBP lo_n sbp vss rsil w=4u l=34u ; 61 ohm LO leg
XRFBP rf_p sbp vss rsil w=4u l=237u ; 415 ohm RF leg, ratio 0.147
XRLBN lo_p sbn vss rsil w=4u l=34u ; 61 ohm LO leg
XRFBN rf_n sbn vss rsil w=4u l=237u ; 415 ohm RF leg, ratio 0.147

* comparators, A on RF plus LO, each the full 300 uA cell
XCMPA sap san ap an ibias pd vdd vss comparator
XCMPB sbp sbn bp bn ibias pd vdd vss comparator

* bias
* unit diode, 10 uA from the bias block
XMB0 ibias ibias vss vss sg13_lv_nmos w=2u l=2u
* four units into the source mirror, so that the source gate line settles within the wake-up time
XMB1 vbp ibias vss vss sg13_lv_nmos w=8u l=2u ng=4
* 40 uA, 1/7.7 of a source
XMB2 vbp vbp vdd vdd sg13_lv_pmos w=60u l=2u ng=4

* switch rails
* The switches run in saturation, so a source node stays put whichever virtual ground takes
* its current and the edge bump moves no charge between them. The PMOS switch gates fall to
* vpl, about one switch Vsg plus the source's Vdsat below vdd, and the NMOS gates rise to vnh.
* two units for the PMOS rail diode
XMB3 vpl ibias vss vss sg13_lv_nmos w=4u l=2u ng=2
* narrow diode, Vsg near 0.8 V at tt
XMB4 vpl vpl vdd vdd sg13_lv_pmos w=2.2u l=1u
* 4 pF absorbs the switch gate charge, 50 mV an edge
XCPL vpl vdd cap_cmim w=51.6u l=51.6u
* 20 uA into the NMOS rail diode
XMB5 vnh vbp vdd vdd sg13_lv_pmos w=30u l=2u ng=2
* narrow diode, Vgs near 0.87 V at tt
XMB6 vnh vnh vss vss sg13_lv_nmos w=0.6u l=2u
XCNH vnh vss cap_cmim w=51.6u l=51.6u

* drivers, bridge A
* Each switch closes on the first of the two comparator edges and opens on the last, so a source
* or sink always has a path and splits its current evenly while both switches conduct.
* minimum inverters for the complements
XMIA1P apb ap vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIA1N apb ap vss vss sg13_lv_nmos w=0.5u l=0.13u
XMIA2P anb an vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIA2N anb an vss vss sg13_lv_nmos w=0.5u l=0.13u
* NOR down to vpl for the PMOS switch gates, strong pull-down so the closing switch leads
XMRA1A gpa1m ap vdd vdd sg13_lv_pmos w=3u l=0.13u
XMRA1B gpa1 anb gpa1m vdd sg13_lv_pmos w=3u l=0.13u
XMRA1C gpa1 ap vpl vss sg13_lv_nmos w=6u l=0.13u
XMRA1D gpa1 anb vpl vss sg13_lv_nmos w=6u l=0.13u
XMRA2A gpa2m an vdd vdd sg13_lv_pmos w=3u l=0.13u
XMRA2B gpa2 apb gpa2m vdd sg13_lv_pmos w=3u l=0.13u
XMRA2C gpa2 an vpl vss sg13_lv_nmos w=6u l=0.13u
XMRA2D gpa2 apb vpl vss sg13_lv_nmos w=6u l=0.13u
* NAND up to vnh for the NMOS switch gates, strong pull-up so the closing switch leads
XMDA1A gna1 ap vnh vdd sg13_lv_pmos w=10u l=0.13u
XMDA1B gna1 anb vnh vdd sg13_lv_pmos w=10u l=0.13u
XMDA1C gna1 ap gna1m vss sg13_lv_nmos w=2u l=0.13u
XMDA1D gna1m anb vss vss sg13_lv_nmos w=2u l=0.13u
XMDA2A gna2 an vnh vdd sg13_lv_pmos w=10u l=0.13u
XMDA2B gna2 apb vnh vdd sg13_lv_pmos w=10u l=0.13u
XMDA2C gna2 an gna2m vss sg13_lv_nmos w=2u l=0.13u
XMDA2D gna2m apb vss vss sg13_lv_nmos w=2u l=0.13u

* H-bridge A
* 314 uA at tt, 15.4 diodes as its drain sits lower than the diode's
XMSA psa vbp vdd vdd sg13_lv_pmos w=463u l=2u ng=32
* wide for a Vdsat near 0.14 V at 314 uA
XMPA1 vgp gpa1 psa vdd sg13_lv_pmos w=96u l=0.13u ng=12
XMPA2 vgn gpa2 psa vdd sg13_lv_pmos w=96u l=0.13u ng=12
* NMOS switches, Vdsat near 0.15 V
XMNA1 vgp gna1 nsa vss sg13_lv_nmos w=32u l=0.13u ng=4
XMNA2 vgn gna2 nsa vss sg13_lv_nmos w=32u l=0.13u ng=4
* 31.4 sink units
XMKA nsa vsink vss vss sg13_lv_nmos w=62.8u l=2u ng=32

* drivers, bridge B, sized as bridge A
XMIB1P bpb bp vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIB1N bpb bp vss vss sg13_lv_nmos w=0.5u l=0.13u
XMIB2P bnb bn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMIB2N bnb bn vss vss sg13_lv_nmos w=0.5u l=0.13u
* NOR down to vpl for the PMOS switch gates
XMRB1A gpb1m bp vdd vdd sg13_lv_pmos w=3u l=0.13u
XMRB1B gpb1 bnb gpb1m vdd sg13_lv_pmos w=3u l=0.13u
XMRB1C gpb1 bp vpl vss sg13_lv_nmos w=6u l=0.13u
XMRB1D gpb1 bnb vpl vss sg13_lv_nmos w=6u l=0.13u
XMRB2A gpb2m bn vdd vdd sg13_lv_pmos w=3u l=0.13u
XMRB2B gpb2 bpb gpb2m vdd sg13_lv_pmos w=3u l=0.13u
XMRB2C gpb2 bn vpl vss sg13_lv_nmos w=6u l=0.13u
XMRB2D gpb2 bpb vpl vss sg13_lv_nmos w=6u l=0.13u
* NAND up to vnh for the NMOS switch gates
XMDB1A gnb1 bp vnh vdd sg13_lv_pmos w=10u l=0.13u
XMDB1B gnb1 bnb vnh vdd sg13_lv_pmos w=10u l=0.13u
XMDB1C gnb1 bp gnb1m vss sg13_lv_nmos w=2u l=0.13u
XMDB1D gnb1m bnb vss vss sg13_lv_nmos w=2u l=0.13u
XMDB2A gnb2 bn vnh vdd sg13_lv_pmos w=10u l=0.13u
XMDB2B gnb2 bpb vnh vdd sg13_lv_pmos w=10u l=0.13u
XMDB2C gnb2 bn gnb2m vss sg13_lv_nmos w=2u l=0.13u
XMDB2D gnb2m bpb vss vss sg13_lv_nmos w=2u l=0.13u

* H-bridge B, sized as bridge A
XMSB psb vbp vdd vdd sg13_lv_pmos w=463u l=2u ng=32
XMPB1 vgp gpb1 psb vdd sg13_lv_pmos w=96u l=0.13u ng=12
XMPB2 vgn gpb2 psb vdd sg13_lv_pmos w=96u l=0.13u ng=12
XMNB1 vgp gnb1 nsb vss sg13_lv_nmos w=32u l=0.13u ng=4
XMNB2 vgn gnb2 nsb vss sg13_lv_nmos w=32u l=0.13u ng=4
XMKB nsb vsink vss vss sg13_lv_nmos w=62.8u l=2u ng=32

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
cw_sap sap vss 10f ; wire estimate
cw_san san vss 10f ; wire estimate
cw_sbp sbp vss 10f ; wire estimate
cw_sbn sbn vss 10f ; wire estimate
cw_vgp vgp vss 20f ; wire estimate
cw_vgn vgn vss 20f ; wire estimate
cw_vsink vsink vss 20f ; wire estimate
cw_vbp vbp vss 10f ; wire estimate
.ends ehmix

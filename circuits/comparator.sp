* chopped open-loop comparator
.subckt comparator inp inn outp outn c0 c1 hold holdb vbn pd vdd vss

* input chopper
* c0 high passes inp to the pair's left gate, c1 high crosses the pair. The summing node sits
* near 0.8 V, where the PMOS half carries most of the conduction at 1.08 V.
XM0AN inp c0 gl vss sg13_lv_nmos w=4u l=0.13u ; helps on the low half of the LO swing
XM0AP inp c1 gl vdd sg13_lv_pmos w=16u l=0.13u ng=2 ; a few hundred ohm, so that its mismatch times the pair's gate moves no edge
XM0BN inn c0 gr vss sg13_lv_nmos w=4u l=0.13u
XM0BP inn c1 gr vdd sg13_lv_pmos w=16u l=0.13u ng=2
XM0CN inp c1 gr vss sg13_lv_nmos w=4u l=0.13u
XM0CP inp c0 gr vdd sg13_lv_pmos w=16u l=0.13u ng=2
XM0DN inn c1 gl vss sg13_lv_nmos w=4u l=0.13u
XM0DP inn c0 gl vdd sg13_lv_pmos w=16u l=0.13u ng=2

* preamp
* The chop removes the pair's offset, so it is sized for noise and for a light summing node.
XM1A o1n gl tail vss sg13_lv_nmos w=24u l=0.35u ng=2 ; 8.4 um2, about 80 fF of gate
XM1B o1p gr tail vss sg13_lv_nmos w=24u l=0.35u ng=2 ; matches XM1A
XM1T tail vbn vss vss sg13_lv_nmos w=40u l=2u ng=20 ; 200 uA, twenty bias units
XR1A vdd o1n vss rsil w=0.5u l=333u ; 4.5 kohm drops 0.45 V
XR1B vdd o1p vss rsil w=0.5u l=333u ; matches XR1A

* second stage, x falls when gl rises
* The chop removes its offset too, so the pair is small and loads the preamp lightly.
XM2A d2a o1n s2a vss sg13_lv_nmos w=6u l=0.5u ; 3 um2, light load on the preamp
XM2B x o1p s2a vss sg13_lv_nmos w=6u l=0.5u
XM2T s2a vbn vss vss sg13_lv_nmos w=6u l=2u ng=3 ; 30 uA, three bias units
XM3A d2a d2a vdd vdd sg13_lv_pmos w=10u l=1u ; Vsg near 0.6 V keeps the pair out of triode
XM4A x d2a vdd vdd sg13_lv_pmos w=10u l=1u
* A 10 uA bleed keeps the diode conducting, so the mirror turns off as fast as it turns on.
* The copy on x keeps the balance.
XM5A d2a vbn vss vss sg13_lv_nmos w=2u l=2u ; 10 uA bleed
XM6A x vbn vss vss sg13_lv_nmos w=2u l=2u

* output inverters
* Both outputs come from x, one inverter apart, so the two latches see nearly the same instant.
XM8P zp x vdd vdd sg13_lv_pmos w=6u l=0.2u ; fast rise, the edge used at every crossing
XM8N zp x vss vss sg13_lv_nmos w=0.5u l=0.2u ; weak, lifts the threshold toward the middle of the swing
XM9P zn zp vdd vdd sg13_lv_pmos w=4u l=0.13u ; drives two chopper gates
XM9N zn zp vss vss sg13_lv_nmos w=2u l=0.13u

* output chopper, crossed with the input
* Everything from here to the bridges is outside the chop, so its devices are wide for matching
* and its edges sharp.
XMXAN zp c0 xp vss sg13_lv_nmos w=4u l=0.13u ; about 1 kohm as a pair, into 20 fF
XMXAP zp c1 xp vdd sg13_lv_pmos w=8u l=0.13u
XMXBN zn c0 xn vss sg13_lv_nmos w=4u l=0.13u
XMXBP zn c1 xn vdd sg13_lv_pmos w=8u l=0.13u
XMXCN zp c1 xn vss sg13_lv_nmos w=4u l=0.13u
XMXCP zp c0 xn vdd sg13_lv_pmos w=8u l=0.13u
XMXDN zn c1 xp vss sg13_lv_nmos w=4u l=0.13u
XMXDP zn c0 xp vdd sg13_lv_pmos w=8u l=0.13u

* hold latch
* Each clk edge swaps the crossed output for one comparator delay. The latch is opaque while
* hold is high, from just before the choppers switch until the comparator has followed, and
* its two sides then hold each other through the feedback gates.
XMLAN xp holdb lp vss sg13_lv_nmos w=4u l=0.13u ; as the chopper
XMLAP xp hold lp vdd sg13_lv_pmos w=8u l=0.13u
XMLBN xn holdb ln vss sg13_lv_nmos w=4u l=0.13u
XMLBP xn hold ln vdd sg13_lv_pmos w=8u l=0.13u
XMI1P outp ln vdd vdd sg13_lv_pmos w=8u l=0.13u ; drives the bridge logic, about 40 fF
XMI1N outp ln vss vss sg13_lv_nmos w=4u l=0.13u
XMI2P outn lp vdd vdd sg13_lv_pmos w=8u l=0.13u
XMI2N outn lp vss vss sg13_lv_nmos w=4u l=0.13u
XMFAN outp hold lp vss sg13_lv_nmos w=0.5u l=0.13u ; feedback only holds a node
XMFAP outp holdb lp vdd sg13_lv_pmos w=1u l=0.13u
XMFBN outn hold ln vss sg13_lv_nmos w=0.5u l=0.13u
XMFBP outn holdb ln vdd sg13_lv_pmos w=1u l=0.13u

* power-down clamps
* small, the header has already cut vdd
XM10A outp pd vss vss sg13_lv_nmos w=0.3u l=0.13u
XM10B outn pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* wire estimates
cw_gl gl vss 5f
cw_gr gr vss 5f
cw_xp xp vss 5f
cw_xn xn vss 5f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends comparator

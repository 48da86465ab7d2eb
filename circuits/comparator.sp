* open-loop comparator
.subckt comparator inp inn outp outn vbn pd vdd vss

* preamp
* 480 um2 a side holds the pair near 0.25 mV sigma
XM1A o1n inp tail vss sg13_lv_nmos w=240u l=2u ng=12
XM1B o1p inn tail vss sg13_lv_nmos w=240u l=2u ng=12
* 200 uA, twenty bias units
XM1T tail vbn vss vss sg13_lv_nmos w=40u l=2u ng=20
* 4.5 kohm drops 0.45 V, gain near 8
XR1A vdd o1n vss rsil w=0.5u l=333u
XR1B vdd o1p vss rsil w=0.5u l=333u

* second stage, x falls when inp rises
* 18 um2 a side, its offset divided by the preamp gain
XM2A d2a o1n s2a vss sg13_lv_nmos w=12u l=1.5u ng=2
XM2B x o1p s2a vss sg13_lv_nmos w=12u l=1.5u ng=2
* 30 uA, three bias units
XM2T s2a vbn vss vss sg13_lv_nmos w=6u l=2u ng=3
* Vsg near 0.6 V keeps the pair out of triode
XM3A d2a d2a vdd vdd sg13_lv_pmos w=10u l=1u
XM4A x d2a vdd vdd sg13_lv_pmos w=10u l=1u
* A 10 uA bleed keeps the diode conducting, so the mirror turns off as fast as it turns on
* and x and y cross within about 50 ps of each other at tt. The copy on x keeps the balance.
XM5A d2a vbn vss vss sg13_lv_nmos w=2u l=2u
XM6A x vbn vss vss sg13_lv_nmos w=2u l=2u

* second stage, y rises when inp rises
XM2C d2b o1p s2b vss sg13_lv_nmos w=12u l=1.5u ng=2
XM2D y o1n s2b vss sg13_lv_nmos w=12u l=1.5u ng=2
XM2U s2b vbn vss vss sg13_lv_nmos w=6u l=2u ng=3
XM3B d2b d2b vdd vdd sg13_lv_pmos w=10u l=1u
XM4B y d2b vdd vdd sg13_lv_pmos w=10u l=1u
XM5B d2b vbn vss vss sg13_lv_nmos w=2u l=2u
XM6B y vbn vss vss sg13_lv_nmos w=2u l=2u

* output inverters
* weak NMOS lifts the threshold toward the middle of the second stage's swing
XM8P outp x vdd vdd sg13_lv_pmos w=6u l=0.2u
XM8N outp x vss vss sg13_lv_nmos w=0.5u l=0.2u
XM9P outn y vdd vdd sg13_lv_pmos w=6u l=0.2u
XM9N outn y vss vss sg13_lv_nmos w=0.5u l=0.2u

* power-down clamps
* small, the header has already cut vdd
XM10A outp pd vss vss sg13_lv_nmos w=0.3u l=0.13u
XM10B outn pd vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends comparator

* Three-unit feedback DAC

.subckt dac sel0 sel1 sel2 vgp vgn vsink ibias pd vdd vss

* reference from ibias
XMD ibias ibias vss vss sg13_lv_nmos w=4u l=8u          ; 10 uA diode, long for strong inversion, where XMR copies it within 5 % at any pref
XMR pref ibias vss vss sg13_lv_nmos w=4u l=8u           ; 1:1 into the PMOS diode
XMPD pref pref vdd vdd sg13_lv_pmos w=24u l=2u ng=40    ; 10 uA, 0.6u fingers, wide to leave the units headroom at 1.08 V and 1.5 times the current
XMPDN ibias pd vss vss sg13_lv_nmos w=0.3u l=0.5u       ; hold the mirror off in power-down
cw_pref pref vss 20f                                    ; wire estimate

* units, each its own instance so that each draws its own mismatch
Xunit0 sel0 vgp vgn pref vsink pd vdd vss dac_unit
Xunit1 sel1 vgp vgn pref vsink pd vdd vss dac_unit
Xunit2 sel2 vgp vgn pref vsink pd vdd vss dac_unit

.ends dac

.subckt dac_unit sel vgp vgn pref vsink pd vdd vss

* switch drivers
XMDP1 selb sel vdd vdd sg13_lv_pmos w=0.6u l=0.13u      ; minimum drive, the switches are small
XMDN1 selb sel vss vss sg13_lv_nmos w=0.3u l=0.13u
XMDP2 seld selb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMDN2 seld selb vss vss sg13_lv_nmos w=0.3u l=0.13u

* steered source, 4 uA
XMS src pref vdd vdd sg13_lv_pmos w=9.6u l=2u ng=16     ; 0.4 of the diode, same 0.6u fingers
XMSP vgp seld src vdd sg13_lv_pmos w=1u l=0.13u         ; sel low: source into vgp
XMSN vgn selb src vdd sg13_lv_pmos w=1u l=0.13u         ; sel high: source into vgn

* steered sink, 4 uA at the trimmed vsink
XMK snk vsink vss vss sg13_lv_nmos w=0.8u l=2u          ; 0.4 of the W=2u L=2u vsink unit
XMKP vgp seld snk vss sg13_lv_nmos w=0.5u l=0.13u       ; sel high: sink from vgp
XMKN vgn selb snk vss sg13_lv_nmos w=0.5u l=0.13u       ; sel low: sink from vgn

.ends dac_unit

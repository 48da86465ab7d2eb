* ota: fully differential two-stage Miller OTA

.subckt ota inp inn outp outn vcm vicm vsink ibias pd vdd vss

* bias
* ibias termination, 10 uA, the unit of every NMOS mirror (2u fingers)
xmbias ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
* one unit turned to PMOS. The cascode on vicm holds the turn at the tail's Vds,
* so the PMOS loads follow the tail current over corners.
xmpturn turn ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 ; one unit
xmpturnc pbias vicm turn vss sg13_lv_nmos w=6u l=0.5u ng=1 ; replica of the pair's density
xmpbias pbias pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; PMOS unit, 10 uA (4u fingers)

* input pair
xmtail tail ibias vss vss sg13_lv_nmos w=36u l=1u ng=18 ; 9 units, 10 uA of it from the cascode bias
xminp casp inp tail vss sg13_lv_nmos w=24u l=0.5u ng=4 ; 40 uA, weak inversion keeps the tail in saturation at vicm 594 mV
xminn casn inn tail vss sg13_lv_nmos w=24u l=0.5u ng=4 ; matches xminp
* cascodes
xmcasp firstp vcasc casp vss sg13_lv_nmos w=20u l=0.25u ng=4 ; low Vgs, firstp sits near 0.5 V at ss
xmcasn firstn vcasc casn vss sg13_lv_nmos w=20u l=0.25u ng=4 ; matches xmcasp
* Cascode gate rides on the tail node, so the pair keeps its Vds near 0.15 V at any input common mode.
xmcbias vcasc vcasc tail vss sg13_lv_nmos w=0.5u l=0.5u ; strong inversion, Vgs above the cascode's
xmcbsrc vcasc pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; one PMOS unit

* first-stage loads
xmloadp firstp pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ; 20 uA fixed, half the pair current
xmloadn firstn pbias vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ; matches xmloadp
xmctlp firstp cmfb vdd vdd sg13_lv_pmos w=14u l=0.35u ng=4 ; 20 uA from the output CM loop, twice its diode
xmctln firstn cmfb vdd vdd sg13_lv_pmos w=14u l=0.35u ng=4 ; matches xmctlp
* second stage
xmdrvp outp firstp vdd vdd sg13_lv_pmos w=84u l=0.13u ng=16 ; 230 uA into 3.3 pF, minimum L keeps the first-stage pole high
xmdrvn outn firstn vdd vdd sg13_lv_pmos w=84u l=0.13u ng=16 ; matches xmdrvp
xmsinkp outp ibias vss vss sg13_lv_nmos w=80u l=1u ng=40 ; 20 units
xmsinkn outn ibias vss vss sg13_lv_nmos w=80u l=1u ng=40 ; matches xmsinkp
* Miller compensation
xczp firstp millp vss rsil w=0.5u l=230u b=0 ; 3.1 kohm puts the zero near the output pole
xczn firstn milln vss rsil w=0.5u l=230u b=0 ; matches xczp
xccp millp outp cap_cmim w=17.5u l=17.5u ; 0.46 pF, unity gain near 240 MHz
xccn milln outn cap_cmim w=17.5u l=17.5u ; matches xccp
* output common-mode sense
xrsp outp cmsense vss rsil w=0.5u l=1430u b=0 ; 20 kohm
xrsn outn cmsense vss rsil w=0.5u l=1430u b=0 ; matches xrsp
xcsp outp cmsense cap_cmim w=8.2u l=8.2u ; 100 fF bypass for the loop's upper band
xcsn outn cmsense cap_cmim w=8.2u l=8.2u ; matches xcsp
* output common-mode amplifier
xmcmtail cmtail ibias vss vss sg13_lv_nmos w=8u l=1u ng=4 ; 2 units
xmcms cmfb cmsense cmtail vss sg13_lv_nmos w=20u l=0.5u ng=4 ; weak inversion, tail at 0.17 V at ss
xmcmr cmref vcm cmtail vss sg13_lv_nmos w=20u l=0.5u ng=4 ; matches xmcms
xmcmdio cmfb cmfb vdd vdd sg13_lv_pmos w=7u l=0.35u ng=2 ; short L for a fast control pole
xmcmrdio cmref cmref vdd vdd sg13_lv_pmos w=7u l=0.35u ng=2 ; matches xmcmdio
* input common-mode loop
* The sink diode takes only the sense side's current, so the sinks are off while the virtual grounds are low.
xmicmtaila icmsa ibias vss vss sg13_lv_nmos w=8u l=1u ng=4 ; 2 units a side
xmicmtailb icmsb ibias vss vss sg13_lv_nmos w=8u l=1u ng=4 ; matches xmicmtaila
xrdeg icmsa icmsb vss rsil w=0.5u l=1080u b=0 ; 15 kohm sets the loop's unity gain near 17 MHz
xmicmp icms inp icmsa vss sg13_lv_nmos w=5u l=0.5u ng=1 ; half of the sense device on each virtual ground
xmicmn icms inn icmsa vss sg13_lv_nmos w=5u l=0.5u ng=1 ; matches xmicmp
xmicmr icmr vicm icmsb vss sg13_lv_nmos w=10u l=0.5u ng=2 ; both sense halves together
xmicmsdio icms icms vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; PMOS unit, 20 uA at balance
xmicmrdio icmr icmr vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; matches xmicmsdio
xmicmout vsink icms vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ; twice the sense side, 40 uA at balance
xmvsink vsink vsink vss vss sg13_lv_nmos w=8u l=2u ng=4 ; four sink units, 1/16 of the 64 in the bridges

* power-down pull-downs
xmpdbias ibias pd vss vss sg13_lv_nmos w=0.5u l=0.5u ; small, holds a gate line only
xmpdturn turn pd vss vss sg13_lv_nmos w=0.5u l=0.5u ; small, holds a gate line only
xmpdcasc vcasc pd vss vss sg13_lv_nmos w=0.5u l=0.5u ; small, holds a gate line only
xmpdp pbias pd vss vss sg13_lv_nmos w=0.5u l=0.5u ; small, holds a gate line only
xmpdcmfb cmfb pd vss vss sg13_lv_nmos w=0.5u l=0.5u ; small, holds a gate line only
xmpdcmref cmref pd vss vss sg13_lv_nmos w=0.5u l=0.5u ; small, holds a gate line only
xmpdicms icms pd vss vss sg13_lv_nmos w=0.5u l=0.5u ; small, holds a gate line only
xmpdicmr icmr pd vss vss sg13_lv_nmos w=0.5u l=0.5u ; small, holds a gate line only
xmpdsink vsink pd vss vss sg13_lv_nmos w=1u l=0.5u ; shared line, 2 pF of sink gates
xmpdfp firstp pd vss vss sg13_lv_nmos w=0.5u l=0.5u ; small, holds a gate line only
xmpdfn firstn pd vss vss sg13_lv_nmos w=0.5u l=0.5u ; small, holds a gate line only
xmpdop outp pd vss vss sg13_lv_nmos w=0.5u l=0.5u ; small, the header has already cut vdd
xmpdon outn pd vss vss sg13_lv_nmos w=0.5u l=0.5u ; small, the header has already cut vdd
* wire estimates
cw_vsink vsink vss 30f ; wire estimate
cw_outp outp vss 10f ; wire estimate
cw_outn outn vss 10f ; wire estimate
.ends ota

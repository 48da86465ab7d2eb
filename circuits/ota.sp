* ota: fully differential two-stage Miller OTA

.subckt ota inp inn outp outn vcm vicm vsink ibias iicm pd vdd vss

* bias
* ibias termination, 10 uA, the unit of every NMOS mirror (2u fingers)
xmbias ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
* one unit turned to PMOS. The cascode on vicm holds the turn at the tail's Vds,
* so the PMOS loads follow the tail current over corners.
xmpturn turn ibias vss vss sg13_lv_nmos w=4u l=1u ng=2 ; one unit
xmpturnc pbias vicm turn vss sg13_lv_nmos w=6u l=0.5u ng=1 ; holds the turn near the tail's Vds, within 1 mV of output common mode of an exact replica
xmpbias pbias pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; PMOS unit, 10 uA (4u fingers)

* input pair
xmtail tail ibias vss vss sg13_lv_nmos w=40u l=1u ng=20 ; 10 units, 10 uA of it from the cascode bias
xminp casp inp tail vss sg13_lv_nmos w=48u l=0.25u ng=8 ; 45 uA near weak inversion, short L for gm/Id of 24, same gate area as at L 0.5u
xminn casn inn tail vss sg13_lv_nmos w=48u l=0.25u ng=8 ; matches xminp
* cascodes
xmcasp firstp vcasc casp vss sg13_lv_nmos w=20u l=0.25u ng=4 ; low Vgs, firstp sits near 0.5 V at ss
xmcasn firstn vcasc casn vss sg13_lv_nmos w=20u l=0.25u ng=4 ; matches xmcasp
* Cascode gate rides on the tail node, so the pair keeps its Vds near 0.15 V at any input common mode.
xmcbias vcasc vcasc tail vss sg13_lv_nmos w=0.5u l=0.5u ; strong inversion, Vgs above the cascode's
xmcbsrc vcasc pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; one PMOS unit

* first-stage loads
xmloadp firstp pbias vdd vdd sg13_lv_pmos w=40u l=1u ng=10 ; 25 uA fixed, the pair's 45 uA less the loop's 20 uA
xmloadn firstn pbias vdd vdd sg13_lv_pmos w=40u l=1u ng=10 ; matches xmloadp
xmctlp firstp cmfb vdd vdd sg13_lv_pmos w=14u l=0.35u ng=4 ; 20 uA from the output CM loop, twice its diode
xmctln firstn cmfb vdd vdd sg13_lv_pmos w=14u l=0.35u ng=4 ; matches xmctlp
* second stage
xmdrvp outp firstp vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16 ; 4u fingers at minimum L, small gate keeps the first-stage pole above the crossing
xmdrvn outn firstn vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16 ; matches xmdrvp
xmsinkp outp ibias vss vss sg13_lv_nmos w=88u l=1u ng=44 ; 22 units, 220 uA sets the output pole against 3.3 pF
xmsinkn outn ibias vss vss sg13_lv_nmos w=88u l=1u ng=44 ; matches xmsinkp
* Miller compensation
* Each long rsil is drawn as bars of 102.5 um in series, one instance a bar, as in the layout.
xczp1 firstp zp vss rsil w=0.5u l=102.5u b=0 ; 2.8 kohm in two bars, its zero near 55 MHz carries the crossing past the output pole
xczp2 zp millp vss rsil w=0.5u l=102.5u b=0 ; second bar of xczp1
xczn1 firstn zn vss rsil w=0.5u l=102.5u b=0 ; matches xczp1
xczn2 zn milln vss rsil w=0.5u l=102.5u b=0 ; matches xczp2
xccp millp outp cap_cmim w=27.5u l=27.5u ; 1.1 pF, unity gain near 275 MHz at tt and above 235 MHz at every corner after extraction
xccn milln outn cap_cmim w=27.5u l=27.5u ; matches xccp
* output common-mode sense
xrsp1 outp rsp1 vss rsil w=0.5u l=102.5u b=0 ; 20.1 kohm in 14 bars
xrsp2 rsp1 rsp2 vss rsil w=0.5u l=102.5u b=0 ; bar 2 of 14
xrsp3 rsp2 rsp3 vss rsil w=0.5u l=102.5u b=0 ; bar 3 of 14
xrsp4 rsp3 rsp4 vss rsil w=0.5u l=102.5u b=0 ; bar 4 of 14
xrsp5 rsp4 rsp5 vss rsil w=0.5u l=102.5u b=0 ; bar 5 of 14
xrsp6 rsp5 rsp6 vss rsil w=0.5u l=102.5u b=0 ; bar 6 of 14
xrsp7 rsp6 rsp7 vss rsil w=0.5u l=102.5u b=0 ; bar 7 of 14
xrsp8 rsp7 rsp8 vss rsil w=0.5u l=102.5u b=0 ; bar 8 of 14
xrsp9 rsp8 rsp9 vss rsil w=0.5u l=102.5u b=0 ; bar 9 of 14
xrsp10 rsp9 rsp10 vss rsil w=0.5u l=102.5u b=0 ; bar 10 of 14
xrsp11 rsp10 rsp11 vss rsil w=0.5u l=102.5u b=0 ; bar 11 of 14
xrsp12 rsp11 rsp12 vss rsil w=0.5u l=102.5u b=0 ; bar 12 of 14
xrsp13 rsp12 rsp13 vss rsil w=0.5u l=102.5u b=0 ; bar 13 of 14
xrsp14 rsp13 cmsense vss rsil w=0.5u l=102.5u b=0 ; bar 14 of 14
xrsn1 outn rsn1 vss rsil w=0.5u l=102.5u b=0 ; matches xrsp1
xrsn2 rsn1 rsn2 vss rsil w=0.5u l=102.5u b=0 ; bar 2 of 14
xrsn3 rsn2 rsn3 vss rsil w=0.5u l=102.5u b=0 ; bar 3 of 14
xrsn4 rsn3 rsn4 vss rsil w=0.5u l=102.5u b=0 ; bar 4 of 14
xrsn5 rsn4 rsn5 vss rsil w=0.5u l=102.5u b=0 ; bar 5 of 14
xrsn6 rsn5 rsn6 vss rsil w=0.5u l=102.5u b=0 ; bar 6 of 14
xrsn7 rsn6 rsn7 vss rsil w=0.5u l=102.5u b=0 ; bar 7 of 14
xrsn8 rsn7 rsn8 vss rsil w=0.5u l=102.5u b=0 ; bar 8 of 14
xrsn9 rsn8 rsn9 vss rsil w=0.5u l=102.5u b=0 ; bar 9 of 14
xrsn10 rsn9 rsn10 vss rsil w=0.5u l=102.5u b=0 ; bar 10 of 14
xrsn11 rsn10 rsn11 vss rsil w=0.5u l=102.5u b=0 ; bar 11 of 14
xrsn12 rsn11 rsn12 vss rsil w=0.5u l=102.5u b=0 ; bar 12 of 14
xrsn13 rsn12 rsn13 vss rsil w=0.5u l=102.5u b=0 ; bar 13 of 14
xrsn14 rsn13 cmsense vss rsil w=0.5u l=102.5u b=0 ; bar 14 of 14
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
* The tails take the reference's unit current, as the bridge sources do, so the loop balances at vicm
* with the sinks matching the sources at every corner.
xmicmbias iicm iicm vss vss sg13_lv_nmos w=4u l=1u ng=2 ; iicm termination, one unit
xmicmtaila icmsa iicm vss vss sg13_lv_nmos w=8u l=1u ng=4 ; 2 units a side
xmicmtailb icmsb iicm vss vss sg13_lv_nmos w=8u l=1u ng=4 ; matches xmicmtaila
xrdeg1 icmsa rdeg1 vss rsil w=0.5u l=102.5u b=0 ; 17.1 kohm in 12 bars sets the loop's unity gain near 13 MHz
xrdeg2 rdeg1 rdeg2 vss rsil w=0.5u l=102.5u b=0 ; bar 2 of 12
xrdeg3 rdeg2 rdeg3 vss rsil w=0.5u l=102.5u b=0 ; bar 3 of 12
xrdeg4 rdeg3 rdeg4 vss rsil w=0.5u l=102.5u b=0 ; bar 4 of 12
xrdeg5 rdeg4 rdeg5 vss rsil w=0.5u l=102.5u b=0 ; bar 5 of 12
xrdeg6 rdeg5 rdeg6 vss rsil w=0.5u l=102.5u b=0 ; bar 6 of 12
xrdeg7 rdeg6 rdeg7 vss rsil w=0.5u l=102.5u b=0 ; bar 7 of 12
xrdeg8 rdeg7 rdeg8 vss rsil w=0.5u l=102.5u b=0 ; bar 8 of 12
xrdeg9 rdeg8 rdeg9 vss rsil w=0.5u l=102.5u b=0 ; bar 9 of 12
xrdeg10 rdeg9 rdeg10 vss rsil w=0.5u l=102.5u b=0 ; bar 10 of 12
xrdeg11 rdeg10 rdeg11 vss rsil w=0.5u l=102.5u b=0 ; bar 11 of 12
xrdeg12 rdeg11 icmsb vss rsil w=0.5u l=102.5u b=0 ; bar 12 of 12
xmicmp icms inp icmsa vss sg13_lv_nmos w=5u l=0.5u ng=1 ; half of the sense device on each virtual ground
xmicmn icms inn icmsa vss sg13_lv_nmos w=5u l=0.5u ng=1 ; matches xmicmp
xmicmr icmr vicm icmsb vss sg13_lv_nmos w=10u l=0.5u ng=2 ; both sense halves together
xmicmsdio icms icms vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; PMOS unit, 20 uA at balance
xmicmrdio icmr icmr vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; matches xmicmsdio
xmicmout vsink icms vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ; twice the sense side, 40 uA at balance
xmvsink vsink vsink vss vss sg13_lv_nmos w=8u l=2u ng=4 ; four sink units, 1/16 of the 64 in the bridges

* power-down pull-downs
xmpdbias ibias pd vss vss sg13_lv_nmos w=0.5u l=0.5u ; small, holds a gate line only
xmpdicm iicm pd vss vss sg13_lv_nmos w=0.5u l=0.5u ; small, holds a gate line only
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
.ends ota

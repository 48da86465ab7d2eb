* Bias, references and supply headers

.subckt bias iref pd pdb clk vdd vss vdd_mix vdd_ota vdd_qnt vdd_dac vdd_dig ib_mix ib_ota ib_qnt ib_dac ib_icm vcm vicm
Xcore iref pd pdb vdd vss vdd_mix vdd_ota vdd_qnt vdd_dac vdd_dig ib_mix ib_ota ib_qnt ib_dac ib_icm vcm vicm refx refs vdd_b count bias_core
Xload refx refs count clk pd vdd_b vss switched_load
.ends bias

.subckt bias_core iref pd pdb vdd vss vdd_mix vdd_ota vdd_qnt vdd_dac vdd_dig ib_mix ib_ota ib_qnt ib_dac ib_icm vcm vicm refx refs vdd_b count

* always-on inverter for pdb
XMIP pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.5u          ; static, long L for low leakage
XMIN pdb pd vss vss sg13_lv_nmos w=0.3u l=0.5u

* supply headers, gate on pd
* Each is sized for a drop under 10 mV at the block's current at ss_cold (7.4 kohm um at L 0.5u, tt).
XHMIX vdd_mix pd vdd vdd sg13_lv_pmos w=960u l=0.5u ng=96   ; ehmix, 1.2 mA
XHOTA vdd_ota pd vdd vdd sg13_lv_pmos w=960u l=0.5u ng=96   ; ota, up to 1.2 mA
XHQNT vdd_qnt pd vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24   ; quantizer, 0.2 mA mean
XHDAC vdd_dac pd vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4     ; dac, 30 uA
XHDIG vdd_dig pd vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2    ; pointer logic, its leakage cut in power-down
XHB vdd_b pd vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8         ; this block, 100 uA

* rail decoupling
XCMIX vdd_mix vss cap_cmim w=30u l=30u                  ; 1.3 pF, comparator edges
XCOTA vdd_ota vss cap_cmim w=30u l=30u
XCQNT vdd_qnt vss cap_cmim w=30u l=30u                  ; latch and clock edges
XCDIG vdd_dig vss cap_cmim w=30u l=30u                  ; pointer clock edges, rail dip at ss_cold 157 mV without, 77 mV with
XCB vdd_b vss cap_cmim w=20u l=20u

* iref input, opened in power-down
* The switch sits below the cascode diode, where its source is low enough to turn it fully on at 1.08 V.
XMREFC iref iref nsw vss sg13_lv_nmos w=8u l=0.5u       ; cascode diode
XMSW nsw pdb nref vss sg13_lv_nmos w=4u l=0.13u         ; series switch, 10 uA at a few mV
XMREF nref nref vss vss sg13_lv_nmos w=8u l=2u          ; 10 uA diode
XMPDN nref pd vss vss sg13_lv_nmos w=0.3u l=0.5u        ; hold the mirror off in power-down
cw_iref iref vss 50f                                    ; wire estimate, pin
cw_nsw nsw vss 5f                                       ; wire estimate

* NMOS to PMOS mirror
* The cascode holds the copy's drain at nref. Without it the copy read 10.8 uA for 10 at tt. The copy
* is doubled to charge the pbias gate line, about 1 pF, within 30 ns of wake-up.
XMN1 ncas nref vss vss sg13_lv_nmos w=16u l=2u ng=2     ; 20 uA
XMN1C pbias iref ncas vss sg13_lv_nmos w=16u l=0.5u ng=2 ; twice XMREFC
XMPD pbias pbias vdd_b vdd_b sg13_lv_pmos w=20u l=2u ng=2 ; PMOS diode, two 10 uA units

* iref copies for the OTA and the quantizer ladder
XMOTA ib_ota pbias vdd_b vdd_b sg13_lv_pmos w=10u l=2u  ; one 10 uA unit
XMQNT ib_qnt pbias vdd_b vdd_b sg13_lv_pmos w=10u l=2u  ; one 10 uA unit, drain near vr's
cw_ib_ota ib_ota vss 30f                                ; wire estimate
cw_ib_qnt ib_qnt vss 30f                                ; wire estimate

* reference voltage
* Two units of the quantizer ladder's rsil, so V_R tracks the thresholds over every corner. V_R is
* 0.14 V at tt, which leaves the amplifier's degeneration and tail headroom at 1.08 V, 85 C and wcs.
XMVR vr pbias vdd_b vdd_b sg13_lv_pmos w=10u l=2u       ; 10 uA, drain near the ladder's
XRR1 vr vr1 vss rsil w=0.5u l=50.6u b=9                 ; ladder unit
XRR2 vr1 vss vss rsil w=0.5u l=50.6u b=9                ; ladder unit
XCVR vr vss cap_cmim w=10u l=10u                        ; 3 ns with the string

* reference amplifier
* Holds the mean of refs, the charging capacitor's own voltage, at vr. Degeneration throughout sets
* the loop gain for a decay of about one LO period a step, and the 20 uA tail slews vctl within 60 ns.
XMAT atail pbias vdd_b vdd_b sg13_lv_pmos w=20u l=2u    ; 20 uA tail, two iref units
XRAS1 atail as1 vss rsil w=0.5u l=50.6u b=19            ; degeneration, two ladder units
XRAS2 atail as2 vss rsil w=0.5u l=50.6u b=19            ; degeneration, two ladder units
XMA1 adio vr as1 vdd_b sg13_lv_pmos w=8u l=1u           ; senses vr
XMA2 vctl sense as2 vdd_b sg13_lv_pmos w=8u l=1u        ; senses refs
XMAL1 adio adio vss vss sg13_lv_nmos w=8u l=1u          ; low Vgs keeps XMA2 saturated
XMAL2 vctl adio vss vss sg13_lv_nmos w=8u l=1u          ; matches XMAL1
XCC vctl vss cap_cmim w=24u l=24u                       ; 0.87 pF, sets the loop gain
XMOFFC vctl pd vss vss sg13_lv_nmos w=0.3u l=0.5u       ; gate to its off rail in power-down

* wake-up estimate
* The switched load draws nothing until clk runs, so the loop alone would start from zero current and
* every block biased from ib_mix would wait for it. Until clk has run about three periods, replicas fed
* from iref stand in: four PMOS units beside XMP take 55 uA from the iref diode and hold the gate line
* at the reference current of tt, vctl sits on an NMOS replica of XMT, and the amplifier senses vr on
* both sides. The loop then trims only the rsil and cap_cmim spread. The replicas' gates are switched,
* not their channels, so pbias and nref see no step when start falls.

* count the periods, through a Schmitt trigger so start falls in one step
XMSP1 schp count vdd_b vdd_b sg13_lv_pmos w=0.6u l=0.13u
XMSP2 start count schp vdd_b sg13_lv_pmos w=0.6u l=0.13u
XMSN2 start count schn vss sg13_lv_nmos w=0.6u l=0.13u
XMSN1 schn count vss vss sg13_lv_nmos w=0.6u l=0.13u
XMSPF schp start vss vdd_b sg13_lv_pmos w=0.3u l=0.13u   ; feedback, sets the hysteresis
XMSNF schn start vdd_b vss sg13_lv_nmos w=0.3u l=0.13u   ; feedback, sets the hysteresis
XMSI2P startb start vdd_b vdd_b sg13_lv_pmos w=0.6u l=0.13u
XMSI2N startb start vss vss sg13_lv_nmos w=0.3u l=0.13u

* hold vctl on the NMOS replica
XMRG rgate startb pbias vdd_b sg13_lv_pmos w=1u l=0.13u  ; replica gate on pbias while start is high
XMRGN rgate start pbias vss sg13_lv_nmos w=1u l=0.13u    ; with XMRG, a gate that passes at any corner
XMRGO rgate start vdd_b vdd_b sg13_lv_pmos w=1u l=0.13u  ; and at vdd_b after
XMRE vrep rgate vdd_b vdd_b sg13_lv_pmos w=22u l=2u ng=2 ; 22 uA, twice the reference current at tt
XMTR vrep vrep vss vss sg13_lv_nmos w=16u l=1u ng=2      ; twice XMT, so vctl settles within 40 ns
XMST vctl start vrep vss sg13_lv_nmos w=2u l=0.5u        ; long, little leakage onto vctl afterwards

* balance the amplifier on vr
XMSR sense startb refs vss sg13_lv_nmos w=1u l=0.13u     ; amplifier on refs after start
XMSV sense start vr vss sg13_lv_nmos w=1u l=0.13u        ; and on vr while start is high

* hold the gate line on the PMOS replica
XMPR vprep vprep sprep vdd_b sg13_lv_pmos w=40u l=2u ng=4 ; four XMP at four times its current, so the line settles fast
XRPR vdd_b sprep vss rsil w=2u l=50.6u b=9               ; a quarter of XRDP
XMNG ngate start nref vss sg13_lv_nmos w=1u l=0.13u      ; replica sink gate on nref while start is high
XMNGO ngate startb vss vss sg13_lv_nmos w=1u l=0.13u     ; and at vss after
XMNR vprep ngate vss vss sg13_lv_nmos w=44u l=2u ng=5    ; 55 uA, 11 uA for each of five PMOS units
XMPRS vgsc start vprep vss sg13_lv_nmos w=8u l=0.13u     ; ties vgsc to the replica, a few mV

* turn to the PMOS reference
* XMT runs at the load's density, so vctl balances at the load's gate voltage with no systematic offset.
XMT tdrain vctl vss vss sg13_lv_nmos w=8u l=1u          ; as XMAL1, at the reference current
XMTS vgsc startb tdrain vss sg13_lv_nmos w=4u l=0.13u   ; open while start is high, when the replica holds vgsc
XRDP vdd_b sp vss rsil w=0.5u l=50.6u b=9               ; degeneration
XMP vgsc vgsc sp vdd_b sg13_lv_pmos w=10u l=2u          ; PMOS diode of the reference
XMOFF vgsc pdb vdd_b vdd_b sg13_lv_pmos w=0.3u l=0.5u   ; gate to its off rail in power-down

* reference source
* Degenerated alike with its copies, so they match at unequal drain voltages and the ripple is mirrored linearly.
XRDSC vdd_b ssc vss rsil w=0.5u l=50.6u b=9             ; degeneration
XMSC refx vgsc ssc vdd_b sg13_lv_pmos w=10u l=2u        ; feeds the switched load
XCH refx vss cap_cmim w=8u l=8u                         ; holds refx through the non-overlap gaps

* filtered copies for the DAC, the mixer and the OTA's input common-mode loop
XRF vgsc vgsf vss rsil w=0.5u l=101.2u b=19             ; 28 kohm, 17 ns with XCF
XCF vgsf vdd_b cap_cmim w=20u l=20u                     ; 0.6 pF to vdd_b, so the gates follow the rail
XMFB vgsf start vgsc vss sg13_lv_nmos w=2u l=0.13u      ; shorts the filter while start is high
XMFBP vgsf startb vgsc vdd_b sg13_lv_pmos w=4u l=0.13u  ; with XMFB, a gate that passes at any corner
XMOFFF vgsf pdb vdd_b vdd_b sg13_lv_pmos w=0.3u l=0.5u  ; gate to its off rail in power-down
XRDDAC vdd_b sdac vss rsil w=0.5u l=50.6u b=9           ; degeneration
XMDAC ib_dac vgsf sdac vdd_b sg13_lv_pmos w=10u l=2u    ; matches XMSC
XRDMIX vdd_b smix vss rsil w=0.5u l=50.6u b=9           ; degeneration
XMMIX ib_mix vgsf smix vdd_b sg13_lv_pmos w=10u l=2u    ; matches XMSC
XRDICM vdd_b sicm vss rsil w=0.5u l=50.6u b=9           ; degeneration
XMICM ib_icm vgsf sicm vdd_b sg13_lv_pmos w=10u l=2u    ; matches XMSC, so the sinks follow the sources
cw_ib_mix ib_mix vss 30f                                ; wire estimate
cw_ib_icm ib_icm vss 30f                                ; wire estimate
cw_ib_dac ib_dac vss 30f                                ; wire estimate

* vicm = 0.55 vdd and vcm = 0.5 vdd, 24 kohm string
XRTOP vdd_b vicm vss rsil w=1u l=193.5u b=7             ; 10.8 kohm, 0.45 of the string
XRMID vicm vcm vss rsil w=1u l=171.8u                   ; 1.2 kohm, 0.05
XRBOT vcm vss vss rsil w=1u l=215.1u b=7               ; 12 kohm, 0.5
XCVCM vcm vss cap_cmim w=15u l=15u                      ; holds vcm against latch kickback
XCVICM vicm vss cap_cmim w=15u l=15u
cw_vcm vcm vss 40f                                      ; wire estimate
cw_vicm vicm vss 40f                                    ; wire estimate

.ends bias_core

* Switched-capacitor load of the reference
* Two capacitors take turns on refx, one each clk phase, and each is emptied while the other charges, so
* refx draws 2 f_LO C_s times its end voltage with the ripple at twice the LO.
.subckt switched_load refx refs count clk pd vdd vss

* clk buffer
XMB1P clkn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u      ; minimum, light load on clk
XMB1N clkn clk vss vss sg13_lv_nmos w=0.3u l=0.13u
XMB2P clkp clkn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMB2N clkp clkn vss vss sg13_lv_nmos w=0.3u l=0.13u

* non-overlapping phases, pha while clk is low
XMNA1 pham clkp vdd vdd sg13_lv_pmos w=1.2u l=0.13u     ; series pair twice the inverter's
XMNA2 pha phbd pham vdd sg13_lv_pmos w=1.2u l=0.13u
XMNA3 pha clkp vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNA4 pha phbd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNB1 phbm clkn vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMNB2 phb phad phbm vdd sg13_lv_pmos w=1.2u l=0.13u
XMNB3 phb clkn vss vss sg13_lv_nmos w=0.5u l=0.13u
XMNB4 phb phad vss vss sg13_lv_nmos w=0.5u l=0.13u
XMDA1P phai pha vdd vdd sg13_lv_pmos w=0.6u l=0.13u     ; two inverters set the non-overlap gap
XMDA1N phai pha vss vss sg13_lv_nmos w=0.3u l=0.13u
XMDA2P phad phai vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMDA2N phad phai vss vss sg13_lv_nmos w=0.3u l=0.13u
XMDB1P phbi phb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMDB1N phbi phb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMDB2P phbd phbi vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMDB2N phbd phbi vss vss sg13_lv_nmos w=0.3u l=0.13u

* switched capacitors
XSA refx pha capa vss sg13_lv_nmos w=4u l=0.13u         ; connects C_a while clk is low
XKA refs pha capa vss sg13_lv_nmos w=0.5u l=0.13u       ; senses C_a, no current so no drop
XDA capa phb vss vss sg13_lv_nmos w=4u l=0.13u          ; empties C_a while clk is high
XCA capa vss cap_cmim w=24.5u l=24.5u                   ; C_s, 0.9 pF for 11 uA at tt
XSB refx phb capb vss sg13_lv_nmos w=4u l=0.13u         ; connects C_b while clk is high
XKB refs phb capb vss sg13_lv_nmos w=0.5u l=0.13u       ; senses C_b
XDB capb pha vss vss sg13_lv_nmos w=4u l=0.13u          ; empties C_b while clk is low
XCB capb vss cap_cmim w=24.5u l=24.5u                   ; matches XCA

* clk periods since wake-up
* C_1 charges while pha is high and shares into C_2 while phb is high, so count climbs about 30 % of the
* way to vdd each clk period and passes the Schmitt trigger in bias_core after about three.
XMPC pump phai vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMPS count phbi pump vdd sg13_lv_pmos w=0.5u l=0.13u
XCP pump vss cap_cmim w=6u l=6u                         ; C_1, 55 fF
XCN count vss cap_cmim w=9u l=9u                        ; C_2, 123 fF
XMCR count pd vss vss sg13_lv_nmos w=0.3u l=0.5u        ; empties the count in power-down

* power-down clamps
XMPA pha pd vss vss sg13_lv_nmos w=0.3u l=0.13u         ; small, the header has already cut vdd
XMPB phb pd vss vss sg13_lv_nmos w=0.3u l=0.13u

cw_clk clk vss 10f                                      ; wire estimate
cw_refs refs vss 5f                                     ; wire estimate
.ends switched_load

* Bias, references and supply headers

.subckt bias iref pd pdb vdd vss vdd_mix vdd_ota vdd_qnt vdd_dac vdd_dig ib_mix ib_ota ib_qnt ib_dac vcm vicm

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
XCB vdd_b vss cap_cmim w=20u l=20u

* iref input, opened in power-down
XMSW iref pdb nref vss sg13_lv_nmos w=4u l=0.13u        ; series switch, 10 uA at a few mV
XMREF nref nref vss vss sg13_lv_nmos w=4u l=2u          ; 10 uA diode
XMPDN nref pd vss vss sg13_lv_nmos w=0.3u l=0.5u        ; hold the mirror off in power-down

* NMOS to PMOS mirror
XMN1 pbias nref vss vss sg13_lv_nmos w=4u l=2u          ; 10 uA
XMPD pbias pbias vdd_b vdd_b sg13_lv_pmos w=10u l=2u    ; PMOS diode, L 2u for matching

* block currents, 10 uA each
XMMIX ib_mix pbias vdd_b vdd_b sg13_lv_pmos w=10u l=2u
XMOTA ib_ota pbias vdd_b vdd_b sg13_lv_pmos w=10u l=2u
XMQNT ib_qnt pbias vdd_b vdd_b sg13_lv_pmos w=10u l=2u
XMDAC ib_dac pbias vdd_b vdd_b sg13_lv_pmos w=10u l=2u
cw_ib_mix ib_mix vss 30f                                ; wire estimate
cw_ib_ota ib_ota vss 30f                                ; wire estimate
cw_ib_qnt ib_qnt vss 30f                                ; wire estimate
cw_ib_dac ib_dac vss 30f                                ; wire estimate

* vicm = 0.55 vdd and vcm = 0.5 vdd, 24 kohm string
XRTOP vdd_b vicm vss rsil w=1u l=193.5u b=7             ; 10.8 kohm, 0.45 of the string
XRMID vicm vcm vss rsil w=1u l=171.8u                   ; 1.2 kohm, 0.05
XRBOT vcm vss vss rsil w=1u l=215.1u b=7               ; 12 kohm, 0.5
XCVCM vcm vss cap_cmim w=15u l=15u                      ; holds vcm against latch kickback
XCVICM vicm vss cap_cmim w=15u l=15u
cw_vcm vcm vss 40f                                      ; wire estimate
cw_vicm vicm vss 40f                                    ; wire estimate

.ends bias

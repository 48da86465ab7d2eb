* Two-bit flash quantizer
.subckt quantizer intp intn lo_p lo_n q0 q1 q2 clk clk_b ibias vcm pd vdd vss

* bias input and mirrors
XMbias ibias ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 ; terminates the 10 uA bias, long for an accurate ladder current
XCbias ibias vss cap_cmim w=6u l=6u ; holds the mirror gates against the squarer tail swing
XMpref prefx ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 ; 10 uA into the ladder's PMOS diode, matches XMbias
XMprc pbias vcasc prefx vss sg13_lv_nmos w=8u l=0.5u ng=1 ; cascode, holds XMpref at the drain voltage of XMbias
XMpdio pbias pbias vdd vdd sg13_lv_pmos w=12u l=2u ng=1 ; PMOS reference of the ladder source, wide to bring its drain voltage near that of XMladp
XCpbias pbias vdd cap_cmim w=10u l=10u ; holds the ladder source gate, small against the servo loop

* separate reference for the delay stages
* The starved stages kick their gates at every edge. Their own diodes keep that off ibias and pbias,
* which set the ladder current and so the thresholds.
XMcref1 pstarve ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 ; 10 uA into the stage PMOS diode
XMcdiop pstarve pstarve vdd vdd sg13_lv_pmos w=6u l=2u ng=1 ; stage PMOS reference
XCpstarve pstarve vdd cap_cmim w=6u l=6u ; absorbs the stage kicks
XMcref2 nstarve pstarve vdd vdd sg13_lv_pmos w=6u l=2u ng=1 ; 10 uA into the stage NMOS diode
XMcdion nstarve nstarve vss vss sg13_lv_nmos w=2u l=2u ng=1 ; stage NMOS reference
XCnstarve nstarve vss cap_cmim w=6u l=6u ; absorbs the stage kicks

* cascode bias
* vcasc is one gate-source voltage of the cascodes above that of XMbias, so XMpref and XMladn see the
* same drain voltage as XMbias and copy its current exactly. At ss_cold the ladder bottom sits below
* vcasc minus a saturation voltage and the cascode runs in triode, where it is not needed.
XMcgp vcasc pstarve vdd vdd sg13_lv_pmos w=3u l=2u ng=1 ; 5 uA, half the reference density
XMcg1 vcasc vcasc cgm vss sg13_lv_nmos w=4u l=0.5u ng=1 ; half of a cascode at half its current
XMcg2 cgm cgm vss vss sg13_lv_nmos w=2u l=4u ng=1 ; half of XMbias at half its current

* threshold ladder
XMladp top pbias vdd vdd sg13_lv_pmos w=12u l=2u ng=1 ; 10 uA source, matches XMpdio
XMladn ladnx ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 ; 10 uA sink, matches XMbias
XMlnc bottom vcasc ladnx vss sg13_lv_nmos w=8u l=0.5u ng=1 ; cascode, holds XMladn at the drain voltage of XMbias
XRtop top middle vss rsil w=0.5u l=50.6u b=9 ; 69.5 mV at 10 uA, so the rsil spread over the corners is centred on 133 mV
XRbottom middle bottom vss rsil w=0.5u l=50.6u b=9 ; matches XRtop
XCtop top vss cap_cmim w=18u l=18u ; holds the reference against latch kickback
XCbottom bottom vss cap_cmim w=18u l=18u ; holds the reference against latch kickback
XCmiddle middle vss cap_cmim w=32u l=32u ; holds the ladder common mode against latch kickback, sets the servo bandwidth
cw_top top vss 10f ; wire estimate
cw_bottom bottom vss 10f ; wire estimate

* mid point servo
* The ladder's mid point follows vcm through a gate, so vcm carries no DC. The servo trims the ladder
* source by adding its output current into the PMOS diode at pbias. Its mirror runs at the current
* density of XMpdio, so both of its sides sit at the same drain voltage when it balances.
XMsvt servotail ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 ; 10 uA tail, for 1 mV of offset against the trim it must supply
XMsva servoa middle servotail vss sg13_lv_nmos w=8u l=1u ng=1 ; senses the mid point, weak inversion for gm
XMsvb pbias vcm servotail vss sg13_lv_nmos w=8u l=1u ng=1 ; senses vcm, matches XMsva
XMsvd servoa servoa vdd vdd sg13_lv_pmos w=6u l=2u ng=1 ; mirror diode at the density of XMpdio
XMsvm pbias servoa vdd vdd sg13_lv_pmos w=6u l=2u ng=1 ; returns the mid point side current into pbias

* latches at -133, 0 and +133 mV
Xlatch0 intp intn bottom top clk q0 q0b pd vdd vss strongarm
Xlatch1 intp intn middle middle clk q1 q1b pd vdd vss strongarm
Xlatch2 intp intn top bottom clk q2 q2b pd vdd vss strongarm
cw_intp intp vss 10f ; wire estimate
cw_intn intn vss 10f ; wire estimate

* LO squarer
* Current-mirror amplifier so that its output swings to both rails. It goes low when lo_p is above lo_n.
XMsqt stail ibias vss vss sg13_lv_nmos w=4u l=4u ng=1 ; 10 uA tail
XMsqa sqa lo_p stail vss sg13_lv_nmos w=2u l=0.13u ng=1 ; switches fully within 0.2 V of the 0.5 V LO
XMsqb sqb lo_n stail vss sg13_lv_nmos w=2u l=0.13u ng=1 ; matches XMsqa
XMsla sqa sqa vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; diode load, 5 uA balanced
XMslb sqb sqb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; matches XMsla
XMsma sqm sqa vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; copies the lo_p side current
XMsnd sqm sqm vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; turns it into the pull-down
XMsno sq sqm vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ; pull-down, matches XMsnd
XMspo sq sqb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 ; pull-up, copies the lo_n side current

* sharpen squarer edge
XMian sqi sq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum, light load on the squarer
XMiap sqi sq vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; minimum, light load on the squarer

* starved delay stages
* Each clock edge passes one pull-up and one pull-down, so both edges are delayed alike and clk stays near 50 %.
* The delay is C*V/I, with I a copy of the bias current, so it needs no trimming.
XMd1p d1ps pstarve vdd vdd sg13_lv_pmos w=6u l=2u ng=1 ; 10 uA charging current
XMd1u d1 sqi d1ps vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; switch
XMd1d d1 sqi d1ns vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; switch
XMd1n d1ns nstarve vss vss sg13_lv_nmos w=2u l=2u ng=1 ; 10 uA discharging current
XCd1 d1 vss cap_cmim w=4.5u l=4.5u ; sets the stage delay
XMd2p d2ps pstarve vdd vdd sg13_lv_pmos w=6u l=2u ng=1 ; 10 uA charging current
XMd2u d2 d1 d2ps vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; switch
XMd2d d2 d1 d2ns vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; switch
XMd2n d2ns nstarve vss vss sg13_lv_nmos w=2u l=2u ng=1 ; 10 uA discharging current
XCd2 d2 vss cap_cmim w=4.5u l=4.5u ; sets the stage delay

* clock drivers
XMcbn clkd d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small, its input edge is slow
XMcbp clkd d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; small, its input edge is slow
XMckn clk clkd vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; three latch clocks, clk_out buffer and clk_b gate, about 150 fF
XMckp clk clkd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; three latch clocks, clk_out buffer and clk_b gate, about 150 fF
* clk_b is NOR(clk, pd), so it is low in power-down with or without vdd.
XMcbbn clk_b clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; pointer clock and DAC switch drivers, 40 fF
XMcbbs clk_bs pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; series pair, pointer clock and DAC switch drivers
XMcbbp clk_b clk clk_bs vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; series pair, pointer clock and DAC switch drivers
XMpdcb clk_b pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds clk_b low in power-down
cw_clk clk vss 20f ; wire estimate

* power-down clamps
XMpdd2 d2 pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; forces clk low through the drivers
XMpdck clk pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds clk low once the header has cut vdd

.ends quantizer

* StrongARM latch with reference pair
.subckt strongarm inp inn refp refn clk q qb pd vdd vss

* input filters
* Each gate of both pairs sits behind the same RC. The channel charge drawn at the clock edge then comes
* from these capacitors, so the dips match on the signal and reference sides whatever impedance drives
* each, and the kickback into the integrator is spread over the RC time constant.
XRinp inp inpf vss rsil w=0.5u l=21.8u b=9 ; 3 kohm, 300 ps with XCinp
XRinn inn innf vss rsil w=0.5u l=21.8u b=9 ; matches XRinp
XRrefp refp refpf vss rsil w=0.5u l=21.8u b=9 ; matches XRinp
XRrefn refn refnf vss rsil w=0.5u l=21.8u b=9 ; matches XRinp
XCinp inpf vss cap_cmim w=8.2u l=8.2u ; 100 fF, about ten times the gate it feeds
XCinn innf vss cap_cmim w=8.2u l=8.2u ; matches XCinp
XCrefp refpf vss cap_cmim w=8.2u l=8.2u ; matches XCinp
XCrefn refnf vss cap_cmim w=8.2u l=8.2u ; matches XCinp

* kickback cancellation
* Each gate node carries a smaller device with source and drain on clk. Its channel empties
* as clk rises, just when the pair's channel forms, so the charge the pair draws comes back from it.
XMdinp clk inpf clk vss sg13_lv_nmos w=2u l=0.3u ng=1 ; two thirds of XMinp, since the pair leaves saturation as it decides
XMdinn clk innf clk vss sg13_lv_nmos w=2u l=0.3u ng=1 ; two thirds of XMinn, since the pair leaves saturation as it decides
XMdrefp clk refpf clk vss sg13_lv_nmos w=2u l=0.3u ng=1 ; two thirds of XMrefp, since the pair leaves saturation as it decides
XMdrefn clk refnf clk vss sg13_lv_nmos w=2u l=0.3u ng=1 ; two thirds of XMrefn, since the pair leaves saturation as it decides

* tail switch
XMtail tail clk vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; as wide as a pair, for a fast decision at 540 mV of input common mode

* signal and reference pairs
* The reference pair is crossed onto the signal pair, so the latch compares (inp - inn) with (refp - refn).
XMinp sp inpf tail vss sg13_lv_nmos w=3u l=0.3u ng=1 ; 4 mV of threshold sigma per device
XMinn sn innf tail vss sg13_lv_nmos w=3u l=0.3u ng=1 ; matches XMinp
XMrefn sp refnf tail vss sg13_lv_nmos w=3u l=0.3u ng=1 ; equal to the signal pair, so the threshold is refp - refn
XMrefp sn refpf tail vss sg13_lv_nmos w=3u l=0.3u ng=1 ; matches XMrefn

* cross-coupled inverters
XMnp op on sp vss sg13_lv_nmos w=1u l=0.13u ng=1 ; regeneration gain at minimum length
XMnn on op sn vss sg13_lv_nmos w=1u l=0.13u ng=1 ; matches XMnp
XMpp op on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; restores the high side to vdd
XMpn on op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; matches XMpp

* precharge while clk is low
XMrop op clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; resets 10 fF within the low phase
XMron on clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; matches XMrop
XMrsp sp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; clears the last decision from the pair drains
XMrsn sn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; matches XMrsp

* output buffers
* Both buffers sit in the same state during precharge, so op and on see equal loads whatever the last
* decision was. A set-reset gate on op directly would load it by its state and give the latch memory.
* The NMOS is wide against the PMOS to move the switching point down, so the common-mode dip of op
* and on during a slow decision does not flip both buffers.
XMop opb op vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; low switching point
XMopp opb op vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; low switching point
XMon onb on vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ; matches XMop
XMonp onb on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; matches XMopp

* NOR set-reset latch holds the decision through precharge
* pd is a third input of the q gate, so q is held low in power-down whether or not the header has cut vdd.
* The qb gate gets a grounded third input so that both buffers drive the same load.
XMqn1 q onb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pulls q low on a negative decision
XMqn2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holding path
XMqnpd q pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; power-down clamp
XMqppd qs1 pd vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; series stack of three drives 20 fF of load
XMqp1 qs2 onb qs1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; series stack of three drives 20 fF of load
XMqp2 q qb qs2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; series stack of three drives 20 fF of load
XMbn1 qb opb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; mirror of XMqn1
XMbn2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; mirror of XMqn2
XMbnd qb vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; dummy of XMqnpd, always off
XMbpd bs1 vss vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; dummy of XMqppd, always on
XMbp1 bs2 opb bs1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; mirror of XMqp1
XMbp2 qb q bs2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; mirror of XMqp2

* stack nodes, diffusion and wire estimate
* With only their devices' junctions, bs2 was singular in the loop's operating point, and a stack
* node of the same kind in the mixer stopped loop decks on a time step too small.
cw_qs1 qs1 vss 1f
cw_qs2 qs2 vss 1f
cw_bs1 bs1 vss 1f
cw_bs2 bs2 vss 1f
.ends strongarm

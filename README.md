# ottava

ottava is a mixing continuous-time delta-sigma converter for the baseband of a duty-cycled
low-power receiver, built as a hard macro on IHP SG13G2. A 50 MHz RF input is converted straight
to a 2-bit code stream at 25 MS/s, which carries the baseband within 125 kHz. The macro runs from
1.08 to 1.32 V and from -40 to 85 C.

The mixer is an even-harmonic additive mixer inside the loop. RF is summed with a 25 MHz LO in
two comparators (RF + LO and RF - LO), so the duty cycle of their outputs carries the RF amplitude
at twice the LO, and each comparator steers a current through an H-bridge straight into the
virtual grounds of an active-RC integrator. A flash of three StrongARM latches, clocked by the LO,
drives a three-unit current-steering DAC through a data-weighted-averaging pointer written in
SystemVerilog. Self-mixed LO lands at the LO and its third harmonic, never at DC.

```
 rf_p/n ─┬───────────────────┐
 lo_p/n ─┼─► comparator A (RF+LO) ─► H-bridge A ┐   ┌──────────────────┐      ┌──────────────┐ q[2:0] ┌─────────────┐
         └─► comparator B (RF-LO) ─► H-bridge B ┼──►│ vgp/vgn  OTA     ├─────►│ 3 StrongARM  ├───────►│ dwa_pointer │
                                                │   │ C_int, CM loops  │      │ + SR latches │ clk_b  │ (RTL)       │
                                                │   └──────────────────┘      └──────▲───────┘───────►└──────┬──────┘
                                                │                          clk (LO squarer and delay)        │ sel[2:0]
                                                └◄──────────────── dac: three H-bridge units ◄──────────────┘
 iref, pd ─► bias: 10 uA mirrors, vcm and vicm dividers, PMOS supply headers for every block
```

## Results

Every figure below comes from the schematic (no block is drawn yet), all from one run:
`signoff run signoff/ottava.toml` inside `.ci/run` on a clean clone, 2026-12-21 (2502 s for all
rows on 8 cores), whose verdict was SIGNOFF OPEN: every miss is on the pending list. The limits
are the specification's, in `signoff/ottava.limits.toml`.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| conversion_monotonic | 1 | 1 | 1 | 1 |
| conversion_slope | 0.84 to 1.14 | 1.003 | 1.107 | 0.964 |
| conversion_slope_typical | 0.95 to 1.05 | 1.003 | | |
| loop_delay | at most 40 ns | 21.25 | 21.21 | 21.34 |
| lo_leak | -0.02 to 0.02 | 0.000 | 0.000 | 0.005 |
| offset (sigma of 20 samples) | at most 3 mV | **9.34, unmet** | | |
| ota_gain | at least 50 dB | 58.4 | 59.8 | 56.6 |
| ota_unity_gain | at least 200 MHz | 221.8 | 230.5 | 212.4 |
| ota_phase_margin | at least 55 deg | 63.2 | 64.5 | 62.8 |
| cmfb_phase_margin | at least 45 deg | 57.1 | 60.3 | 53.0 |
| input_cm_phase_margin | at least 45 deg | 67.6 | 73.3 | 61.2 |
| wake_common_mode | at most 10 mV | 1.08 | 5.27 | 0.53 |
| power_down_current | at most 2 uA | | | 0.564 |
| active_power | at most 4 mW | 2.81 | | |
| sndr, model_agreement | | not built | | |
| logic_bench, logic_reset, flow_* | | not built | | |
| quantizer_gain (own) | 1.2 to 1.8 | 1.44 | 1.63 | 1.40 |
| code_step (own) | 160 to 240 mV | 213.5 | 164.0 | **266.0, unmet** |
| comparator_offset (own, sigma of 20) | at most 0.35 mV | 0.339 | | |
| steering_saturation (own) | at least 0 mV | | **-61.4, unmet** | |

The slope figures come from raw means of 128 codes after 32 settling cycles, as the specification
defines them. The same runs' means corrected by the integrator's start and end states give 1.002,
1.098 and 0.955. Each loop tone of that run took 765 to 949 CPU seconds (tt: 873, 905 and 913 for
0, 50 and 100 mV), with every bench of the run sharing 8 cores; the aim is 180.

![Typical loop with a 100 mV tone](doc/loop_tt.png)

`doc/loop_tt.png` is generated: the plot function of `benches/loop.py` drew it from the 100 mV
tone of `signoff sim signoff/ottava.toml loop --corner tt`, whose figures equal those above (`make
loop` draws the same plot into `build/`).

Rows that are not met yet, and parts that are not built yet, are listed with their figures in
`signoff/pending`, which CI prints.

## Running it

The sign-off command `signoff` is a tool that this project needs and does not contain. Only its
last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is on the
pending list.

From a fresh clone beside the kit (ngspice 45, Icarus Verilog, and the IHP SG13G2 PDK under
`$PDK_ROOT`), the typical loop with a 100 mV in-phase tone prints the mean of its codes and
writes a plot to `build/loop_tt.png`:

    make loop

The tests (unit tests of the measurement code, then the pending list, then `signoff run` on each
configuration in `signoff/`) run with:

    make test

`.ci/run` installs what CI needs (scipy and matplotlib from PyPI, and `make`, `procps` and `patch`
where the machine lacks them) and then calls `make test`.

## Macro pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rf_p, rf_n | input | RF, 50 MHz, full scale 125 mV peak differential, common mode 0.8 V |
| lo_p, lo_n | input | LO, 25 MHz sine, 0.5 V peak differential, common mode 0.8 V |
| iref | input | 10 uA reference current into the pin |
| pd | input | power-down, active high |
| q0, q1, q2 | output | thermometer code, valid from a few ns after clk_out rises |
| clk_out | output | sampling clock, rising about 5 ns after the LO's rising zero crossing |

The output code counts the ones of q0 to q2. In full scale it is y = (2 * count - 3) / 3, and a
positive in-phase RF amplitude (RF peaking at every LO zero crossing) gives a positive y. Inputs
are DC-coupled, so a differential DC at the RF port reads as offset.

## Blocks

| Block | File | Contents |
|---|---|---|
| ehmix | `circuits/ehmix.sp`, `circuits/comparator.sp` | rsil summing network, two fully differential two-stage comparators, two H-bridges of 314 uA |
| integrator | `circuits/integrator.sp`, `circuits/ota.sp` | two-stage Miller OTA with resistive-sense output CM loop and the input CM loop on `vsink`, C_int of 3.2 pF and 2 pF virtual-ground capacitors a side |
| quantizer | `circuits/quantizer.sp`, `circuits/strongarm.sp` | three StrongARM latches with SR latches, rsil threshold ladder at -133, 0 and +133 mV, LO squarer, current-starved sampling delay, clock drivers |
| dac | `circuits/dac.sp` | three H-bridge units of 4 uA with their switch drivers |
| bias | `circuits/bias.sp` | 10 uA mirrors from iref, vcm and vicm dividers, PMOS headers that cut each block's supply in power-down |
| dwa_pointer | `rtl/dwa_pointer.sv` | data-weighted-averaging pointer, co-simulated in the benches through `benches/dwa_pointer_cosim.sp` |
| top | `circuits/ottava.sp` | the blocks above and the clk_out driver |

I_u and I_mix are bridge currents: a unit pushes its current into one virtual ground and pulls
the same current out of the other. One code step therefore moves the integrator's differential
output by 4 I_u T / C_int = 200 mV, and the thresholds sit 133 mV apart for a quantizer gain of
1.5.

## Benches

| Bench | File | What it runs |
|---|---|---|
| loop | `benches/loop.py` | whole macro with 0, 50 and 100 mV in-phase tones, 32 + 128 cycles each, from its operating point with the latches set |
| leak | `benches/loop.py` | RF off with 20 mV of LO-frequency leak on the RF port |
| offset | `benches/loop.py` | RF off, one mismatch sample a run, 8 + 48 cycles, mean corrected by the integrator state |
| ota | `benches/ota.sp` | OTA open loop in its integrator load, and each CM loop broken on its own |
| wake | `benches/wake.sp` | power-down current, and the output common mode 400 ns after pd falls |
| ehmix | `benches/ehmix.sp` | mixer into the integrator, in-phase sweep 0 to 125 mV |
| quantizer | `benches/quantizer.sp` | thresholds, their spacing and the quantizer gain k, clock delay |
| comparator_offset | `benches/comparator_offset.sp` | comparator offset at its summing node, 20 mismatch samples |
| hbridge_noise | `benches/hbridge_noise.sp` | .noise of the mixer H-bridges, integrated over 125 kHz |
| integrator_wake | `benches/integrator_wake.sp` | integrator alone from power-down release |

The three loop benches write one deck for each tone, because the co-simulated pointer can't be
restarted inside one ngspice session. Each prints its CPU time (`cpu_s`).

The design review of the plan and its cases are in `doc/design_review.rst`. Each design failure
met on the way has a short note in `doc/failures/`.

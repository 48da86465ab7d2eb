Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding below was
worked as a concrete case, the plan was changed where it held, and no limit of the specification was
eased. The right-hand column names the bench or run in this repository that covers the case, and
says where that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The RF pair is compressed when the duty cycle is decided, because an in-phase tone peaks at
       every LO zero crossing. An undegenerated pair gives a slope ratio of 0.90 to 0.97 and HD3 of
       -41 to -50 dBc at -4 dBFS.
     - serious
     - RF and LO are summed in a passive rsil network ahead of each comparator, so no active stage
       sees the RF peak before the limiting comparator.
     - ``ehmix`` bench (in-phase sweep 0 to 125 mV, slope and cubic term) at every corner, and
       ``loop.slope_ratio`` at tt.
   * - R2
     - Resistors from the virtual grounds to a reference make the integrator lossy (about 0 dB of
       loop gain at 1 kHz), turn OTA offset into input current and move the common mode by 245 mV for
       a 1 % bridge imbalance.
     - serious
     - No resistive path between vgp and vgn. The OTA's input common-mode loop senses the virtual
       grounds through gates and trims every H-bridge sink through ``vsink``.
     - ``ota`` bench with each loop broken (``icm_pm_deg``, ``cm_pm_deg``), and the ``wake`` bench.
   * - R3
     - The offset budget had no margin. Static steering sources of 98 uA a side add 2.5 to 7.8 mV,
       and a design with a true sigma of 2.95 mV fails 20 seeds about half the time.
     - serious
     - H-bridge steering for the mixer and the DAC, comparators at 0.35 mV sigma at the summing
       node, and the offset bench's mean corrected by the integrator state.
     - ``offset`` bench, 20 seeds at tt, with every device's mismatch, and the comparator offset
       bench on the same seeds.
   * - R4
     - The quantization error is tonal: with k = 1 and T/2 of delay the worst of 11 tones at -4 dBFS
       gives 56.3 dB from quantization alone.
     - serious
     - Quantizer gain k = 1.5, with the ladder current taken from the DAC's reference so that k
       follows 1/(RC).
     - ``quantizer`` bench prints the threshold spacing and k at every corner. The model bench is
       not built yet.
   * - R5
     - The thermal budget left out the H-bridge sources, whose noise enters at full strength.
     - serious
     - I_u, I_mix and C_int scaled by 1.6 together, and the term carried into the noise estimate.
     - ``hbridge_noise`` run: .noise of one mixer H-bridge in each state, integrated over 125 kHz.
   * - R6
     - The 128-code mean is off by up to 0.8 % of full scale from the integrator's start and end
       states.
     - moderate
     - Design for 4.5 ps of comparator asymmetry and a typical slope within 2 % of the design
       slope. The locked rows keep the raw mean.
     - ``loop`` and ``leak`` benches. The model runs over many start states are not built yet.
   * - R7
     - Loop decks that start with the integrator on a rail spend up to 70 cycles leaving it, past
       the 32 settling cycles.
     - moderate
     - Every loop deck starts from ``.ic`` at zero differential and at the common modes, with the
       pointer reset, and prints the cycle at which the code leaves the end codes.
     - ``loop`` bench (``settle_cycle_*``). The decks now start from the operating point with the
       latches set and the LO at its peak, and leave the end codes within 9 cycles.
   * - R8
     - The CPU budget was unmeasured.
     - moderate
     - The offset bench divides by the design slope. Each bench prints its CPU time.
     - ``cpu_s*`` figures of every bench in the CI log.
   * - R9
     - The mixer's edge charge of 240 fC a crossing at full scale pushes the H-bridges out of
       saturation on small virtual-ground capacitors at 1.08 V.
     - serious
     - About 2 pF of cap_cmim on each virtual ground.
     - ``ehmix`` bench with the integrator as load prints the steering devices' margin at the bump
       (``sat_margin_mv``) at ss_cold.
   * - R10
     - At ff and 85 C an sg13_lv NMOS leaks about 257 nA for 10 um at L 0.5 um, so gating gates
       alone leaves the power-down current far above 2 uA.
     - serious
     - An sg13_lv PMOS header of L 0.5 um cuts each block's supply in power-down.
     - ``wake`` bench: ``pd_current_ua`` at ff_hot and ``cm_error_mv`` at every corner.
   * - S1
     - I_u and I_mix are bridge currents, so one code step moves each integrator output by
       2 I_u T / C_int = 100 mV, which is 200 mV differential. Against thresholds 67 mV apart k is 3,
       and the loop cycles 3, 3, 0, 0 with the integrator swinging by 300 mV while the mean still
       reads correctly.
     - serious
     - Thresholds at -133, 0 and +133 mV differential, and I_u and I_mix stated as bridge
       currents.
     - ``quantizer`` bench (``k_ratio`` at every corner) and ``code_step`` bench (the step that
       the DAC makes, at every corner).
   * - S2
     - The power-down current row leaves out the pointer logic's leakage, because the co-simulated
       pointer draws no supply current. Its cells could add 0.4 to 1.2 uA at ff and 85 C.
     - serious
     - The pointer sits behind its own header (``vdd_dig`` in the bias block).
     - Not built yet: the pointer's synthesised netlist in power-down at ff_hot waits for the flow,
       and stands in signoff/pending.
   * - S3
     - The input common-mode loop sits inside the OTA with no output to the sinks it trims, so the
       sinks could end up on the virtual grounds, unchopped, with about 3.7 mV of offset from their
       mismatch alone.
     - serious
     - The OTA drives ``vsink``, the gate line of every H-bridge sink in the mixer and the DAC,
       ahead of their steering switches.
     - ``ota`` bench: the input CM loop broken at ``vsink`` with 32 sink units a side as its load
       (``icm_pm_deg``).

Second review
-------------

The first transistor cut converted at typical and met its typical rows, and was then read as a
design review against every row at every corner. Rows C1 to C8 are the faults found in that cut,
and P1 to P5 those found in the changed plan. The figures of the runs named here are listed below
the table.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Offset 9.34 mV sigma over the 20 samples against 3 mV. The mixer carried all of it (0.147 mV
       with its devices matched), about three quarters from the comparators' edge timing and a
       quarter from drivers, switches, sources and sinks.
     - serious
     - Both comparators chopped by clk, at the summing node and after their own output inverters,
       each with a hold latch (P2). A per-group breakdown with mismatch on one device group at a
       time is in ``doc/failures/ehmix-offset-groups.md``.
     - ``offset`` bench, 20 samples at tt; ``ehmix`` bench with ``--samples 20``;
       ``comparator_offset`` and ``comparator_dynamic`` benches, 20 samples each.
   * - C2
     - Loop compression c = 0.066 at tt (0.044 ss_cold, 0.094 ff_hot), a third harmonic near
       -44 dBc at -4 dBFS, hidden by a raised summing ratio.
     - serious
     - Each bridge got its own switch rails and comparator B the chop phases the other way round
       (``doc/failures/ehmix-bridge-coupling.md``). A project row ``conversion_compression`` holds
       c at 0.01 or less at every corner.
     - ``loop`` bench (``compression`` from the corrected means) at every corner; ``ehmix``
       bench (``mix_cubic``).
   * - C3
     - The quantizer_gain row divided a nominal step by the measured spacing and read 1.40 at
       ff_hot where the loop had 1.86; at two crossed corners k was 2.18 and 1.02, and the loop at
       k above 2 cycled 3, 3, 1, 1.
     - serious
     - A switched-capacitor reference makes the unit current follow 1/(R C), as the ladder does.
       One bench measures the code step and the spacing at the same corner and prints their ratio.
       A project row ``code_jumps`` fails on consecutive codes two levels apart.
     - ``quantizer`` bench (``k_ratio``, ``code_step_mv``) at every corner and crossed corner;
       ``loop`` bench (``code_jumps``).
   * - C4
     - The DAC reference drew 10.9 uA for 10, the unit source and sink differed by 5 %, and the
       code step fell 12 % from 1.32 to 1.08 V at ff.
     - moderate
     - The DAC's turn and its sources were rebuilt on the switched-capacitor reference
       (``doc/failures/dac-turn-corners.md``, ``dac-unit-current.md``).
     - ``quantizer`` bench (``code_step_mv``), ``wake`` deck (``unit_final_ua``,
       ``sink_final_ua``).
   * - C5
     - About 20,000 CPU seconds for CI, where the machine kind may have 2 cores and CI 120 minutes.
     - serious
     - Short corrected windows for the 0 mV point, the leak and the offset; cheaper comparator
       benches; every bench prints its CPU time and ``.ci/run`` prints the sum.
     - The CPU lines at the end of ``.ci/run``.
   * - C6
     - OTA unity gain 212.4 MHz at ff_hot on the schematic, too little margin for extraction.
     - moderate
     - Input pair at L 0.25 um, drivers at minimum L and a 1.1 pF Miller capacitor with a
       two-bar nulling resistor; the OTA is drawn and every bench simulates its extracted netlist.
     - ``ota`` bench at every corner on the extracted OTA; ``signoff run signoff/ota.toml``.
   * - C7
     - The loop runner repeated a deck after "timestep too small" without the log counting it, and
       the quantizer bench's operating point converged only through the transient fallback.
     - moderate
     - The runner prints ``repeated_decks`` and keeps each stopped log. The quantizer bench starts
       its latches from ``.ic`` and gives every node 1e12 ohm to ground, which the extracted OTA's
       floating resistor bodies need at ss_cold.
     - ``loop`` bench logs (``repeated_decks``); ``quantizer`` bench at ss_cold.
   * - C8
     - ``make loop`` on a fresh machine ran 15 minutes and then stopped at the plot, because
       matplotlib came only with ``.ci/run``.
     - minor
     - ``make setup`` checks or installs numpy, scipy and matplotlib, and every target that
       simulates depends on it; the loop bench checks for matplotlib before its first deck.
     - ``make loop`` and ``make test`` with an empty HOME in ``.ci/run``.
   * - P1
     - The CPU budget could not hold with every loop deck at 32 + 128 cycles.
     - serious
     - Only the 50 and 100 mV tones keep 32 + 128 cycles. The 0 mV point, the leak and the
       offset use 4 + 8 cycles with the mean corrected by the integrator state and the fitted
       code step.
     - The CPU lines at the end of ``.ci/run``.
   * - P2
     - Crossing the comparator outputs on each clk edge would count a driver's rise and fall
       asymmetry three times, and a crossing at the comparator's output node leaves its first
       inverter outside the chop.
     - serious
     - The output crossing sits after the comparator's own output inverters, and a latch holds
       the crossed output from each clk edge until the slowest comparator has decided.
     - ``comparator_dynamic`` bench, 20 samples; ``ehmix`` bench with ``--samples 20``;
       ``offset`` bench.
   * - P3
     - A switched-capacitor reference is open at DC, so operating-point benches would see no unit
       current and transient decks would start from zero.
     - serious
     - ``bias_rsil.sp`` is the stated rsil variant for operating-point benches, checked against
       the settled transient by the ``reference`` bench; loop decks start the reference from
       ``reference_start.sp``; the wake deck starts it from zero.
     - ``reference`` bench; ``wake`` deck (``unit_error_pct``, project row ``reference_wake``).
   * - P4
     - A reference ripple at the LO would be rectified by the mixer into offset.
     - moderate
     - Two capacitors on alternate clk edges put the ripple at twice the LO.
     - ``ehmix`` bench with the reference in place; ``wake`` deck.
   * - P5
     - c = 0.01 costs 1.6 dB of SNDR at -4 dBFS, and the edge bump grows to 1.5 times typical
       at ff, 1.08 V, 85 C with wcs passives.
     - moderate
     - Design for c of 0.005; ``steering_saturation`` holds at every locked corner and is run at
       the crossed corners.
     - ``loop`` bench (``compression``) at every corner; ``ehmix`` bench at the crossed corners.

Faults found while closing the corners
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - The row ``code_jumps`` allows no jump of two code levels, but a first-order loop with half a
       period of DAC delay jumps two levels at some inputs for every k above about 1.3, and the
       ``quantizer_gain`` row asks for k near 1.5. The typical 50 mV tone showed 10 such jumps.
     - moderate
     - None in the circuit: the two rows conflict at k from 1.3 to 1.8. A difference-equation
       model of the loop and two changes tried in it (threshold shift, DAC timing) are in
       ``doc/failures/loop-code-jumps.md``. The row stays on the pending list.
     - ``loop`` bench (``code_jumps``) at every corner.
   * - N2
     - At ss, 1.08 V, 85 C with wcs passives the loop does not convert: the reference gives the
       mixer's sources 1.36 times their typical current, the input common-mode loop runs out of
       range, and the virtual grounds sit 290 mV above vicm with no drain voltage left for the
       PMOS switches.
     - serious
     - Not fixed. A higher-gain input common-mode loop met the range, the accuracy and, measured
       again with the present mixer, the wake-up; with it the loop at ss_slow_hot converts but at
       a slope ratio of 0.221, because the mixer's PMOS sources and switches have no headroom
       there. Scaling the sinks moved vsink but not the range. Both are recorded in
       ``doc/failures/ota-input-cm-range.md`` and ``loop-slow-hot.md``.
     - ``make crossed`` (loop at ss_slow_hot).
   * - N3
     - Loop decks stopped on "timestep too small" at stack nodes with no capacitance but their
       junctions, and each stop cost up to 960 CPU seconds before its repeat.
     - moderate
     - 1 fF of diffusion and wire estimate on each stack node of the mixer and the StrongARM
       latches (``doc/failures/loop-stack-nodes.md``).
     - ``repeated_decks`` of every loop bench.
   * - N4
     - The wake deck at ss_cold read 30 mV of common-mode error, because the mixer's NMOS switch
       rail came up from a copy of the source mirror into 4 pF and was still 180 mV low 400 ns
       after release.
     - serious
     - Replica rails that track the switches, and 2 pF on each NMOS rail
       (``doc/failures/ehmix-wake-rail.md``).
     - ``wake`` deck at every corner (``cm_error_mv``, ``unit_error_pct``).
   * - N5
     - The quantizer bench's operating point did not converge at ss_cold with the extracted OTA,
       whose rsil bodies and dummy poly bars are floating nodes tied to ground through 1e15 ohm.
     - moderate
     - ``rshunt=1e12`` in the quantizer bench
       (``doc/failures/quantizer-bench-cost.md``).
     - ``quantizer`` bench at ss_cold.
   * - N6
     - The rails that give the steering devices their headroom raised the mixer's compression:
       c follows the sources' drain margin, and about 80 mV of PMOS budget at tt must be shared
       between source and switch.
     - serious
     - Not fixed. Three rail variants, a source-node capacitor and a shorter source are recorded
       in ``doc/failures/ehmix-bridge-coupling.md``; a cascoded source is the next step.
     - ``loop`` bench (``compression``), ``ehmix`` bench (``mix_cubic``).
   * - N7
     - At tt, 1.08 V, 85 C the reference raised the bridge currents, the virtual grounds sat 144 mV
       above vicm, and OTA gain fell to 48.1 dB.
     - serious
     - Input CM loop tails follow the reference (``ota-gain-low-supply-hot.md``).
     - ``ota_operating`` bench.

Faults found while building the model, the logic and its flow
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 24 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The model, with the block figures of each corner, reads 48.8, 51.2 and 47.5 dB of SNDR at
       tt, ss_cold and ff_hot against 55. Quantization and the limiters alone give 60.1 dB. The
       comparator noise at the summing node is 227 uV against the 70 uV budgeted, the H-bridge
       sources give -57 dBFS in band against -69.3, and the mixer's cubic term is 0.0136 against
       0.005.
     - serious
     - Not fixed. The mixer needs a quieter comparator front end and bridge sources, and less
       compression (``doc/failures/model-sndr-noise.md``). Two trials were measured and not
       landed: 175 fF across the comparator's preamp outputs with a doubled input chopper took
       the comparator noise to 79.2 uV and the model to 50.81 dB at tt, with the dynamic offset at
       0.793 mV of its 0.8 (``sndr-comparator-noise.md``); sources of 4 um length lowered the
       bridge noise by 0.7 dB and lost the steering headroom and the wake-up
       (``sndr-bridge-noise.md``). The row stays on the pending list.
     - ``model`` bench (``sndr_db``) at every corner.
   * - M2
     - The model's own DAC deck, with the integrator and no mixer, reads a code step 2 to 7 %
       above the quantizer bench's, because the input common-mode loop drives only the three DAC
       sinks there and settles about fifty times slower than in the macro.
     - minor
     - The deck runs its select patterns twice and the bench fits the second round. The
       conversion gain takes the ratio of mixer to unit current, which this does not move
       (``doc/failures/model-dac-settling.md``).
     - ``model`` bench (``gain_error_pct``).
   * - M3
     - The model takes the H-bridge noise from .noise with each bridge held in one state. In
       operation every source and sink is steered between the virtual grounds at each LO crossing,
       which moves its low-frequency noise towards the LO, so the in-band estimate may be
       pessimistic. Of the bridge noise, the sources carry about a fifth; the NMOS switch rail
       and the sinks' own flicker noise carry the rest.
     - moderate
     - Not checked: ngspice has no periodic noise and no device noise in a transient. Sources of
       4 um length lowered the bridge noise by only 0.7 dB and cost the steering headroom and the
       wake-up (``doc/failures/sndr-bridge-noise.md``).
     - ``model`` bench (``bridge_noise``), ``hbridge_noise`` bench.
   * - L1
     - The pointer's supply vdd_dig had no decoupling. In a run of the routed cells switching at
       25 MHz behind a copy of their header, the rail dipped 157 mV at ss_cold at each clock edge.
     - moderate
     - 1.35 pF of cap_cmim on vdd_dig, with which the same run dipped 77 mV.
     - A scratch run of the routed cells on the header (not in CI); ``wake`` deck for the
       power-down current.
   * - L2
     - The stock power grid of the flow stopped on a core of 48 um, narrower than one pitch of its
       TopMetal1 straps (PDN-0185).
     - minor
     - ``flow/pdn.tcl`` places the straps at a 20 um pitch
       (``doc/failures/pointer-flow-power-grid.md``).
     - ``flow`` bench (``violations``).
   * - L3
     - The block's DRC reported 14 density items over its whole 84 um outline, which no block of
       that size can meet alone.
     - minor
     - The flow bench runs the deck without its density rules, which hold for the assembled chip
       and its fill (``doc/failures/pointer-flow-density.md``). Density is not checked on the
       pointer.
     - ``flow`` bench.
   * - L4
     - The routed pointer's 406 transistors carried through the whole wake deck nearly doubled its
       CPU time at ff_hot, for one power-down figure.
     - minor
     - The wake deck measures power-down with the cells in a second run of power-down alone
       (``doc/failures/wake-pointer-cells.md``).
     - ``wake`` deck (``pd_current_ua``, ``pointer_pd_na``).

Figures of the first cut
------------------------

Each figure comes from the schematic, on 2026-12-21 unless another date is named. "CI run" is ``signoff run
signoff/ottava.toml`` inside ``.ci/run`` on a clean clone; the others are single benches.

- R1: ``signoff sim signoff/ottava.toml ehmix``: mix_slope_ratio 1.060 at tt and 0.959 at
  ss_cold, cubic term -2.43 and -3.27 per V squared. In the loop the typical slope needed the
  summing ratio raised to 0.147 (``doc/failures/loop-slope-typical.md``); CI run: loop slope 1.003
  at tt, 1.107 at ss_cold, 0.964 at ff_hot.
- R2: CI run: cm_pm_deg 57.1, 60.3 and 53.0, icm_pm_deg 67.6, 73.3 and 61.2 (tt, ss_cold,
  ff_hot); wake deck cm_error_mv 1.08, 5.27 and 0.53.
- R3: CI run, ``offset`` bench, 20 samples at tt: 9.34 mV sigma, unmet and pending. The mixer
  alone (``ehmix`` bench, 20 samples) gives 0.662 uA sigma of mean current with RF off (6.5 mV),
  far more than its comparators' static offset explains (``doc/failures/offset-mixer-timing.md``). Comparator offset 0.339 mV sigma at the summing
  node (CI run, ``comparator_offset`` bench, 20 samples).
- R4 and S1: ``quantizer`` bench at tt: spacing 138.75 mV; CI run: k_ratio 1.44, 1.63 and 1.40,
  ``code_step`` 213.5 mV (tt), 164.0 mV (ss_cold), 266.0 mV (ff_hot), so the measured k reaches
  1.86 at ff_hot, unmet and pending (``doc/failures/dac-unit-current.md``).
- R5: ``hbridge_noise`` bench on 2026-12-20: 9.5 to 9.8 nA rms over 125 kHz, mostly flicker
  noise that the LO chops in operation; an estimate for the model, which is not built yet.
- R9: CI run: sat_margin_mv -61.4 at ss_cold (``ehmix`` bench at tt: -67.1), unmet and pending.
- R10: CI run, wake deck at ff_hot: pd_current_ua 0.564.

Figures of the second review
----------------------------

"CI run" below is ``.ci/run`` on a clean clone of commit 3a5456a on 2026-12-21 (8 cores), which
ran ``signoff run`` on both configurations; its verdict was SIGNOFF OPEN, with every failure on the pending list. Every loop, leak, offset,
wake, mixer, quantizer and OTA figure comes from the extracted OTA with the other blocks as
schematics; the comparator figures come from the comparator's schematic.

- C1: CI run, ``offset`` bench, 20 samples at tt: 1.98 mV sigma (3 mV limit, 9.34 in the first
  cut). ``comparator_offset`` 0.0012 mV and ``comparator_dynamic_offset`` 0.687 mV sigma over 20
  samples. The breakdown by device group is in ``doc/failures/ehmix-offset-groups.md``.
- C2 and N6: CI run, ``compression``: 0.0456, 0.0228 and 0.0584 (tt, ss_cold, ff_hot), unmet and pending; 0.045 at tt
  with the narrow-diode rails of the previous run. ``ehmix`` bench c: 0.031, -0.011 and 0.037.
- C3: CI run, ``k_ratio`` 1.460 (tt), 1.442 (ss_cold), 1.533 (ff_hot); crossed corners 1.537
  (ss_cold_bcs), 1.274 (ff_slow_hot_wcs), 1.064 (ss_slow_hot, unmet), 1.461 (sf), 1.462 (fs).
  ``code_jumps``: 8, 4 and 28 (tt, ss_cold, ff_hot), pending.
- C4: CI run, ``code_step`` 172.4 mV (ss_cold) to 225.4 mV (ff_hot); wake deck unit source and sink
  at ff_hot 4.35 and 4.71 uA.
- C5 and P1: CI run, 15,245 CPU seconds for the whole run against 12,000, unmet (see
  ``doc/failures/loop-run-time.md``).
- C6: CI run, OTA unity gain 279.8 to 292.0 MHz and phase margin 73.1 to 74.6 degrees on the
  extracted netlist; crossed corners 245.1 to 294.0 MHz.
- C7: CI run, ``repeated_decks`` 1 over all loop benches (the typical 100 mV deck, stopped at 6.475 us of 6.5 us).
- N4: CI run, ``wake_common_mode`` 1.73 mV at ss_cold (30.0 in the previous CI run),
  ``reference_wake`` 0.053 % at most.

Figures of the model, the logic and its flow
--------------------------------------------

"Final run" below is ``.ci/run`` on a clean clone of commit c63c45c on 2026-12-21 (8 cores),
with the model, logic and flow benches and their faults; its verdicts were SIGNOFF PASS for the
OTA and SIGNOFF OPEN for the macro, with every failure on the pending list. The figures of the
sections above come from earlier runs; this run's figure for every row is in the README and the
datasheet (for example offset 1.96 mV sigma, compression 0.0463, 0.0240 and 0.0582, code_jumps
10, 2 and 28).

- M1: final run, ``model`` bench: sndr_db 48.84, 51.49 and 47.46 dB (tt, ss_cold, ff_hot), unmet
  and pending; at tt the block decks gave 227 uV of comparator noise at the summing node, 12.7 nA
  of H-bridge noise in band and a mixer cubic term of 0.0136.
- M2: final run, ``model`` bench: gain_error_pct 1.17, 5.90 and 3.16 %.
- L1: final run, ``wake`` deck at ff_hot with the routed pointer in power-down: pd_current_ua
  0.602 (0.598 in the run before the pointer's cells were added).
- L2 and L3: final run, ``flow`` bench: no routing, antenna or DRC violation; setup slack 13.75 ns
  (slow) and 14.43 ns (fast), hold slack 0.51 ns (slow) and 0.15 ns (fast), 5 % derate.
- ``logic`` bench: no failed check and no unknown output after reset. The three planted faults
  (the OTA's nulling resistor, the pointer's wrap and the quantizer's ladder width) were each
  caught by their row in the final run. The ladder fault also moves the model: applied to a copy
  and run through the ``model`` bench at tt, it gave the model a k of 3.03 against 1.57 and an
  sndr_db of 47.59 against 48.84; the quantizer bench read k_ratio 2.835 there.
- C5 and P1: final run, 10,409 CPU seconds for the whole run against 12,000. The run before it,
  without the model, logic and flow, took 12,981 with more simulations sharing the machine.

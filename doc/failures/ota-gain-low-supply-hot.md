# OTA: gain under 50 dB at tt, 1.08 V and 85 C

## What failed

At typical transistors and passives, 1.08 V and 85 C, the OTA in the running macro had 48 dB of open-loop gain, against at least 50 dB. The OTA bench did not show it, because its stand-in bridges carry the typical 10 uA at every corner and no configuration ran typical transistors at that supply and temperature. The operating-point bench (`benches/ota_operating.sp`) reproduces the macro's operating point with the reference's settled currents into the real mixer and DAC, and `signoff sim signoff/ottava.toml ota_operating --corner tt --at vdd=1.08 --at temp=85` read 48.09 dB on the extracted OTA of commit 34c6690. The reference gave the bridges 12.47 uA against 10.95 uA at tt, the virtual grounds sat 144 mV above vicm (0.584 V), and the first-stage NMOS cascodes had 75 mV of Vds.

## Cause

The input common-mode loop's tails were copies of the OTA's 10 uA bias, so the loop balanced at a fixed sink current while the switched-capacitor reference moved the bridge sources with R C. Its diode-loaded, degenerated amplifier has about 27 dB of DC gain, so every microampere of difference lifted the virtual grounds by tens of millivolts. The OTA's tail, pair and cascode sources rise with its input common mode, while the first-stage outputs stay one driver Vsg below the supply, so at 1.08 V and 85 C the cascodes left saturation.

## Fix

The bias block gives a fourth filtered copy of the reference (`ib_icm`, matched to the DAC and mixer copies) and the loop's tails mirror it, so the sinks follow the sources at every corner and the loop only trims their mismatch. The OTA gained the port `iicm`, a diode and a power-down pull-down, drawn at the end of the second NMOS row. On the extracted OTA of commit d51b87a the same bench read 54.77 dB, with the virtual grounds 35 mV above vicm, 140 mV of cascode Vds, 258 MHz of unity gain and 71.7 degrees of phase margin. The OTA bench's figures at the three locked corners did not move (gain 58.34, 60.00 and 56.96 dB). Its input common-mode loop now crosses at 13.2 to 13.6 MHz with 78.6 to 88.6 degrees of margin, against 16.5 to 17.1 MHz and 66.6 to 78.8 degrees before, because the tails' gate line no longer carries the OTA's large mirror capacitance.

A wider cascode bias diode (1.5 um against 0.5 um), which moves Vds from the input pair to the cascodes, was tried first on the schematic OTA. It left the pair at 58 mV and read 45.7 dB and 172 MHz at tt, 1.08 V, 85 C, so it was not kept.

The loop bench on commit d51b87a converted at tt, 1.08 V, 85 C (`signoff sim signoff/ottava.toml loop --corner tt --at vdd=1.08 --at temp=85 -j 3`): monotonic, raw means of 0.000, 0.359 and 0.714 of full scale at 0, 50 and 100 mV, a slope ratio of 0.885 (0.899 from the corrected means), compression 0.0070 and 13 code jumps. The 50 mV tone's jumps are 1 to 3 steps of a small limit cycle like the one at ff_hot, and the integrator stayed between -130 and +302 mV over both tones. At tt the clean-clone `.ci/run` of commit 9dc0efa read a slope ratio of 0.9635 (0.9902 corrected), compression 0.0383 and 8 code jumps, against 0.9766, 0.0463 and 10 in the run of commit c63c45c. The lower virtual grounds give the mixer's PMOS sources more drain voltage, which lowers the compression, and the raw 128-code slope sits up to about 0.05 from the corrected one (loop-slope-typical.md).

<!-- ------------------------------------------------------------------------
layout_route.md  Attempts at the RF route budgets
------------------------------------------------------------------------- -->

# Attempts at layout_route

The row layout_route holds the worst RF route of the route report at or below its budget from the size report. The attempts so far are listed in the following table. Each figure is from `make views` and the route report, and the figures at typ are from `signoff sim signoff/bda.toml sp noise --corner typ --samples 0` on the stand-in netlist of the same build.

| attempt | change | worst route | port_pin | base_cc | gain, rl_in, NF at typ | kept |
|---|---|---|---|---|---|---|
| 0 | first layout, drawn for DC current | 58.5 (base_cc) | 14.7 ohm | 88.4 ohm | 7.29 dB, 9.71 dB, 9.2 dB | replaced |
| 1 | wide port and base stubs with via arrays, 4 um port tracks, 3 um base tracks, HBT strips landed along their length, emitter straps within each row, no wire under a MIM plate | 6.73 (base_cc) | 3.75 ohm | 10.2 ohm | 10.00 dB, 9.79 dB, 4.57 dB | yes |
| 2 | attempt 1 with a 4 um TopMetal2 line over each port track from the pin, stacked down to Metal3 wherever free | 6.73 (base_cc) | 2.93 ohm | 10.2 ohm | 10.06 dB, 9.57 dB, 4.54 dB | no |
| 3a | the layout of the first bias at 60f4eee, as the layout issue found it | 6.09 (base_cc) | 4.37 ohm | 9.80 ohm | 8.34 dB, 8.96 dB, 4.92 dB | replaced |
| 3b | emitter strips strapped on Metal3 along their length, base pairs crossing the axis at track width with via arrays, cut arrays and wide stubs at the mirror sources and the Rb heads | 6.07 (port_pin) | 4.37 ohm | 5.04 ohm | 8.57 dB, 8.95 dB, 4.58 dB | yes |
| 3c | 3b with the tail source in six pieces, each with a stub of up to 4.8 um, and the mirror, PTAT and replica supply terminals on buses with one feed each | 6.13 (port_pin) | 4.41 ohm | 5.04 ohm | 8.78 dB, 8.99 dB, 4.56 dB | yes |
| 3d | 3c, stand-in with the straps between strips spliced in (the layout is the same) | 6.13 (port_pin) | 4.41 ohm | 5.04 ohm | 9.20 dB, 9.08 dB, 4.48 dB | yes |
| 3e | 3d with each port leg from its pin on TopMetal2, with a stack of cut arrays at each end | 5.88 (port_pin) | 4.23 ohm | 5.04 ohm | 9.26 dB, 9.02 dB, 4.45 dB | yes |
| 3f | 3e with collector and emitter stubs as wide as room allows (up to 4 um) | 5.15 (port_pin) | 3.71 ohm | 5.74 ohm | 9.31 dB, 9.01 dB, 4.47 dB | yes |
| 3g | 3f with RB2 and RB4 placed before RB1 and RB3 in the resistor row, so every Rb head takes a wide stub (base_rb 8.13 ohm at most) | 5.15 (port_pin) | 3.71 ohm | 5.74 ohm | 9.30 dB, 9.00 dB, 4.47 dB | yes |

Attempt 2 lowered the port routes but cost 0.2 dB of input return loss at typ and brought the least mu from 1.256 to 1.205, so it was not kept. The input resistance is set by RL and RF for the old route resistances, and the sizing must be centred again before the port line can help. The base routes are limited by the halves of the lower quad row, whose base stubs climb over the upper row to the base track (about 6 ohm each); a base track between the two quad rows did not route in attempt 1.

Attempt 3 is the layout issue's, made step by step with the figures of each step in the table (3a to 3g). Its figures at typ are from `signoff sim signoff/bda.toml sp noise op --corner typ --samples 0` on the stand-in of `make views` after each step. The schematic gives 10.09 dB, 10.69 dB and 3.73 dB at typ. Step 3d changed the stand-in, not the layout, so the steps before it read about 0.4 dB of gain low, since their emitter straps were not in the stand-in.

The following changes were tried in attempt 3 and not kept.

| change | outcome |
|---|---|
| base tracks in the channel between the two quad rows | no route: the base tracks must cross the quad ring's vss straps at x = +/-65 um, which are held on Metal3 |
| two empty slots between the base tracks of a pair | base_1 to base_3 rose from 7.7 fF to 11.7 fF, gain -0.02 dB |
| base stubs first kept 4 um from other stubs | base_cc of base_2 14.1 ohm, NF +0.37 dB, gain +0.08 dB |
| PTAT emitter and resistor off the vss bus, or the bus for MREF alone | no route in the bias row (no free feed, or a tap strap blocked) |

With every wire resistance of the port nets cut to a hundredth on a copy of the stand-in of 3g, gain rises by 0.14 dB and input return loss by 0.18 dB at typ. For the base nets the change is 0.03 dB of gain and 0.43 dB less NF, and for the tails 0.12 dB of gain. Removing the capacitors of the base nets instead gives 0.55 dB of gain and 0.75 dB of input return loss, and those of the port nets 0.20 dB and 0.82 dB (layout_cap, base_1 97.4 fF and the port nets 105.9 fF to 113.2 fF against 17.7 fF and 23.8 fF). The loss that is left is therefore mostly node capacitance. About 18 fF of each base net is the Cc bottom plate over the substrate, and most of the rest is the base tracks and stubs that reach both halves of a device. The port routes are limited by the leg from each pin, 75 um to 90 um from the cell edge to the track, and the collector stubs of the lower quad row, which climb over the upper row. A floorplan with each Cc split beside the half that it feeds, and the pins nearer the quad, was not tried.


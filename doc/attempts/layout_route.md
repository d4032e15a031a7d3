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

Attempt 2 lowered the port routes but cost 0.2 dB of input return loss at typ and brought the least mu from 1.256 to 1.205, so it was not kept. The input resistance is set by RL and RF for the old route resistances, and the sizing must be centred again before the port line can help. The base routes are limited by the halves of the lower quad row, whose base stubs climb over the upper row to the base track (about 6 ohm each); a base track between the two quad rows did not route in attempt 1.

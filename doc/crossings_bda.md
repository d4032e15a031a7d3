<!-- ------------------------------------------------------------------------
crossings_bda.md  Op and startup benches of the BDA at the crossings
------------------------------------------------------------------------- -->

# BDA at the crossings

The four crossings mix the corners of the kit's libraries with the other end of temperature or supply, as listed in the following table. signoff runs the rows at typ, slow and fast only, so the op and startup benches were run once at each crossing outside CI.

| crossing | process | res, cap | hbt | temperature | supply |
|---|---|---|---|---|---|
| slow_cold | ss | wcs | wcs | -40 C | 1.14 V |
| fast_hot_low | ff | bcs | bcs | 85 C | 1.14 V |
| res_low_hbt_slow | ss | bcs | wcs | 85 C | 1.20 V |
| res_high_hbt_fast | ff | wcs | bcs | -40 C | 1.20 V |

## 1. Run

The figures come from `scripts/crossings_bda.sh` after `make views` at commit 909507e. The script writes each crossing's decks with `bitwain netlist build/bda --corner NAME` and runs op.sp and startup.sp in ngspice-45 on the stand-in netlist (build/bda/bda_extracted.spice, Magic's R and C extraction with the npn13G2 wires spliced in), with the decks' nodesets taken out because they name the schematic's thermal nodes. The startup bench runs at the crossing's own supply only.

## 2. Rows

The rows of the specification at each crossing are listed in the following table. Both directions are run, and each figure is the worse of the two.

| row | limit | slow_cold | fast_hot_low | res_low_hbt_slow | res_high_hbt_fast |
|---|---|---|---|---|---|
| idd_fwd, idd_rev (mA) | at most 8 | 3.048 | 6.812 | 6.080 | 3.455 |
| vce_max (V) | at most 1.2 | 0.844 | 0.719 | 0.736 | 0.834 |
| vce_on_min (V) | at least 0.4 | 0.752 | 0.449 | 0.602 | 0.758 |
| startup (tail_ratio) | at least 0.95 | 1.000 | 1.000 | 1.000 | 1.000 |

Every row holds at every crossing. The supply current is largest at fast_hot_low, as the plan expects of a T/R law, and stays 1.19 mA inside its row. On the schematic the same crossing draws 7.86 mA (the op deck of `bitwain netlist` at fast_hot_low), so the extraction takes about 13 percent of the current. The wiring from the vcc pin to the sources of the PMOS mirrors is 65 ohm to 101 ohm (route report section 3.23), which leaves MPC and MPD 5 mV and 8 mV less source-gate voltage than MPB at typ, and the tail fingers sit 5 mV above the vss of MREF. The stand-in at typ draws 4.87 mA against 5.56 mA on the schematic.

## 3. Bias margins

The op bench also prints the margins of the bias, which have no row. They are listed in the following table, each the least of both directions.

| figure | slow_cold | fast_hot_low | res_low_hbt_slow | res_high_hbt_fast |
|---|---|---|---|---|
| tail VDS less its saturation voltage (V) | 0.0141 | 0.0039 | -0.0319 | 0.0284 |
| bias_ct driver headroom (V) | 0.0062 | -0.0431 | 0.0193 | 0.0593 |
| off-pair collector current (pA) | 0.24 | 0.11 | 0.69 | 0.42 |

The bias_ct driver keeps its dropout below vcc less bias_ct at -40 C, by 6 mV at slow_cold and 59 mV at res_high_hbt_fast. At fast_hot_low it is 43 mV into its dropout, where MPD runs as a resistor and bias_ct settles a few millivolts lower, and the tail at res_low_hbt_slow is 32 mV below the saturation voltage that PSP reports. Neither is a row. The off pair carries picoamperes, because the off tail is held at vcc, so g times RF stays far below 0.05.

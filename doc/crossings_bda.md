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

The figures come from `scripts/crossings_bda.sh` after `make views` at commit 44a1769. The script writes each crossing's decks with `bitwain netlist build/bda --corner NAME` and runs op.sp and startup.sp in ngspice-45 on the stand-in netlist (build/bda/bda_extracted.spice, Magic's R and C extraction with the npn13G2 wires spliced in), with the decks' nodesets taken out because they name the schematic's thermal nodes. The startup bench runs at the crossing's own supply only.

## 2. Rows

The rows of the specification at each crossing are listed in the following table. Both directions are run, and each figure is the worse of the two.

| row | limit | slow_cold | fast_hot_low | res_low_hbt_slow | res_high_hbt_fast |
|---|---|---|---|---|---|
| idd_fwd, idd_rev (mA) | at most 8 | 3.168 | 7.117 | 6.373 | 3.599 |
| vce_max (V) | at most 1.2 | 0.845 | 0.721 | 0.737 | 0.835 |
| vce_on_min (V) | at least 0.4 | 0.742 | 0.432 | 0.585 | 0.746 |
| startup (tail_ratio) | at least 0.95 | 1.000 | 1.000 | 1.000 | 1.000 |

Every row holds at every crossing. The supply current is largest at fast_hot_low, as the plan expects of a T/R law, and stays 0.88 mA inside its row. On the schematic the same crossing draws 7.86 mA and typ 5.56 mA (the op decks of `bitwain netlist build/bda --corner NAME`), so the extraction takes about 9 percent of the current. In an op run of the stand-in at typ, MPC and MPD have 2 mV and 3.4 mV less source-gate voltage than MPB, so MREF takes 60.4 uA where the size model gives 63.6 uA, and the tail fingers have about 1.5 mV less gate voltage than MREF and 15 mV less drain voltage than the model's 0.22 V, which leaves the mirror ratio at 81 of its 85. The sources of the PMOS mirrors are 46 ohm to 47 ohm from the vcc pin (route report section 3.23) and within 1.2 ohm of each other.

## 3. Bias margins

The op bench also prints the margins of the bias, which have no row. They are listed in the following table, each the least of both directions.

| figure | slow_cold | fast_hot_low | res_low_hbt_slow | res_high_hbt_fast |
|---|---|---|---|---|
| tail VDS less its saturation voltage (V) | 0.0208 | 0.0148 | -0.0216 | 0.0372 |
| bias_ct driver headroom (V) | 0.0020 | -0.0482 | 0.0126 | 0.0537 |
| off-pair collector current (pA) | 0.22 | 0.19 | 0.65 | 0.40 |

The bias_ct driver keeps its dropout below vcc less bias_ct at -40 C, by 2 mV at slow_cold and 54 mV at res_high_hbt_fast. At fast_hot_low it is 48 mV into its dropout, where MPD runs as a resistor and bias_ct settles a few millivolts lower, and the tail at res_low_hbt_slow is 22 mV below the saturation voltage that PSP reports. Neither is a row. The off pair carries picoamperes, because the off tail is held at vcc, so g times RF stays far below 0.05.

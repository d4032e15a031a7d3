<!-- ------------------------------------------------------------------------
README.md  bitwain, BDA sizing tool and generator
------------------------------------------------------------------------- -->

# bitwain

bitwain sizes and generates a switchless bidirectional amplifier (BDA) for IHP SG13G2. The BDA has two 100 ohm differential ports, A and B, and a direction bit. With `dir` high the signal flows from A to B, with `dir` low from B to A. Two common-emitter npn13G2 pairs in anti-parallel share one resistive feedback and termination network, and cross-coupled MIM capacitors neutralise their collector-base capacitance. bitwain computes the device values from a specification file, writes the schematic netlist and the ngspice decks, and draws the layout from the kit's PCells.

## 1. Fresh machine

The two commands below build the tool and every view, then run the tests and sign-off.

```
make
make check
```

`make check` runs the views, the tests, the project's own guard-ring check on build/bda/bda.gds (scripts/guard_ring.py), its wide-line space check on the same layout (scripts/wide_space.py), the tail-current check, then `signoff run` on signoff/bda.toml and signoff/attenuator.toml, and prints signoff/pending. It fails when a test fails, when a view can't be built or when a configuration ends in anything but SIGNOFF PASS or SIGNOFF OPEN. CI runs the same through `.ci/run`.

Every step uses all cores of the machine unless `JOBS=N` is given: cargo builds with that many jobs, the test binaries run side by side as that many make jobs, and `signoff run -j` shares the cores among its ngspice runs, each of which takes one thread. The views are made in three steps, which a planted fault can stop at, so that it rebuilds only what its patch reaches. The steps are listed in the following table.

| target | runs | writes |
|---|---|---|
| `make design` | `cargo build`, `bitwain size`, `bitwain netlist` at typ, slow and fast | build/bda/design.toml, bda.spice, decks/ |
| `make layout` | `make design`, `bitwain gds` | the layout and the route report |
| `make views` (`make`) | `make layout`, `signoff extract`, scripts/standin.py | build/bda/bda_extracted.spice |

The guard-ring step is given the count of npn13G2 that the layout must hold, from scripts/hbt_count.py. That count is the npn13G2 of build/bda/bda.spice, each taken m times, plus the dummies of the floorplan from the table of placed npn13G2 in section 2 of the route report. A layout that lost an npn13G2, or holds one too many, fails the step even where every device it holds is enclosed.

The wide-line space step (`make wide-space`) stands in for the kit's rules M1.e and M1.f on Metal1 and Mn.e and Mn.f on Metal2 to Metal5. Each rule sets the least space beside a line wider than a given width, where the two lines face each other for more than a given length. scripts/wide_space.py reads the space, width and length of each rule from the kit's table of DRC values under `$PDK_ROOT`. The kit's DRC deck, which signoff runs, checks each line against the wide parts of its layer (read in its Metal1 rules), and it misses a pair in which both lines are wide. The deck's run_drc.py with the Metal1 table, run by hand on 2026-12-24 and not part of CI, on two cases drawn by tests/cases/wide_space/draw_cases.py, flagged M1.e in m1e_narrow_above (a 0.2 um line 0.2 um from a 0.6 um strip over 2 um) and nothing in m1e_bda_pad (a 1.2 um pad 0.2 um from a 0.6 um strip over 1.2 um). The step lists each violation and fails on any. It also fails when the GDS, its top cell, one of the five metals or a value of the table is missing.

The tail-current step (`make tail-match`) runs the op bench at typ with `signoff sim` on the schematic and on the stand-in netlist, and scripts/tail_match.py compares the tail current of each direction, the sum of the tail device's fingers. The stand-in's must be within 2 percent of the schematic's, so that the wiring of the bias does not set the tail current.

## 2. Tools

The following tools must be installed, with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.

| tool | use |
|---|---|
| GNU Make (make) | runs the build, the tests and sign-off |
| Rust (cargo) | builds bitwain |
| ngspice-45 or later | benches; the `sp` analysis needs version 45 |
| KLayout | PCell leaves of the layout, the guard-ring and wide-line space checks |
| Magic | R and C extraction, run by signoff (`make views` runs it for the stand-in netlist) |
| netgen | LVS, run by signoff |
| Python 3 (python3) | the op and route benches, the npn13G2 count of the guard-ring step, the stand-in netlist and the PMOS fit of the size model (standard library only) |
| signoff | sign-off of every block |

`signoff` is the project's sign-off and is not part of this repository. A run ends in one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list in signoff/pending, which is the list of what is not met or not built yet.

## 3. Commands

The commands of bitwain are listed in the following table. Each reads and writes one build folder.

| command | writes |
|---|---|
| `bitwain size --spec FILE --kit ihp-sg13g2 --out DIR` | DIR/design.toml, DIR/size_report.md |
| `bitwain netlist DIR --corner NAME` and the overrides below | DIR/bda.spice, DIR/decks/NAME/ or DIR/decks/NAME-FIELD_VALUE.../ |
| `bitwain gds DIR` | DIR/leaves.json, DIR/leaves.gds, DIR/leaves_shapes.json, DIR/bda.gds, DIR/route_report.md, DIR/routes.csv, DIR/hbt_wires.csv, DIR/hbt_reach.csv, DIR/hbt_pairs.csv |
| `bitwain probe DIR --node NET` | not built yet, exits non-zero |
| `bitwain lef DIR` | not built yet, exits non-zero |
| `bitwain sheet DIR` | not built yet, exits non-zero |

The commands are run from the project root, because `bitwain netlist` reads the benches in benches/bda and `bitwain gds` runs scripts/leaves.py. `bitwain netlist` and `bitwain gds` read DIR/design.toml and refuse it if its block is not bda or if a budget of its [routes] table is not a finite number above 0 (ohm for a route, fF for a node). The error names the file and the value.

A command writes all of its outputs or none of them. The outputs are first written into a hidden staging folder beside their targets (.bitwain-PID-N.partial) and are renamed into place only when every one is written. A target of the wrong kind (a folder where a file goes, or the reverse), a read-only file or a read-only folder is refused before anything is renamed, for root as well. If a rename still fails, the outputs already renamed are put back from backups taken before, so a failed command leaves the build folder as it found it. A process that is killed can leave its staging folder behind, and it may be removed by hand.

When the new design.toml of `bitwain size` differs from the one in DIR, or DIR holds none, the outputs made from the earlier design are removed in the same commit. These are bda.spice, decks/, every output of `bitwain gds` and the stand-in netlist bda_extracted.spice that `make views` writes. The command prints one line that names the outputs it removed. The removed outputs are checked as the targets are, and a failed commit puts them back with the rest. A design.toml equal byte for byte to the earlier one keeps these outputs, because the Makefile runs `bitwain size` on every build.

The corner names are typ, slow and fast, and the crossings slow_cold, fast_hot_low, res_low_hbt_slow and res_high_hbt_fast. `bitwain netlist` also takes the options in the following table, each of which replaces one field of the corner named by `--corner` (typ when none is given).

| option | values |
|---|---|
| `--process` | tt, ss, ff, sf, fs |
| `--res`, `--cap`, `--hbt` | typ, bcs, wcs |
| `--temp` | -40 to 85 C, in steps of 0.1 C |
| `--vdd` | 0.4 to 1.5 V, in steps of 1 mV |

The npn13G2 model card is stated for -40 to 125 C, and the temperature stops at 85 C because the sg13_lv_nmos fit of the size model ends there. The supply range ends at the largest drain-source voltage of the lv MOS cards (1.5 V) and at the least VCE of the npn13G2 card (0.4 V). The decks of an overridden corner are written to a folder named after the corner and each changed field, in the order of the table, so `--corner slow --res bcs --temp -40` writes DIR/decks/slow-res_bcs-temp_-40/. An option equal to the corner's own value changes nothing and is left out of the name. Every crossing can be reached from a main corner, and `--corner slow --temp -40 --vdd 1.14` writes the same decks as `--corner slow_cold`. A value outside its list or range, or one that is not a number, is refused with an error that names the option, and the build folder is left as it was.

## 4. Benches

The benches in benches/bda/ are plain ngspice decks that signoff runs on the extracted netlist at each corner. They are listed in the following table.

| bench | analysis | figures |
|---|---|---|
| sp | S-parameters from 0.1 to 20 GHz, dir high and low | gain_fwd_db, gain_rev_db, rl_in_fwd_db, rl_out_fwd_db, rl_in_rev_db, rl_out_rev_db, mu_fwd_min, mu_rev_min, iso_fwd_db, iso_rev_db, gain_delta_db |
| noise | .noise at 2.4 GHz, dir high and low | nf_fwd_db, nf_rev_db |
| op | .op, dir high and low | idd_fwd_ma, idd_rev_ma, vce_max_v, vce_on_min_v, off_pair_fwd_ua, off_pair_rev_ua, tail_vds_margin_v, bias_ct_headroom_v |
| startup | transient: vcc ramped from 0 in 1 us and in 1 ms, dir low and high, then one dir toggle | tail_ratio |

The ports are fed through ideal baluns whose centre node floats, so the ports keep the collector DC level of the core. Gain and isolation are taken at 2.4 GHz, return loss is the least over 1 to 3 GHz and mu the least over 0.1 to 20 GHz, each from the input port of the mode. The noise figure is referred to 290 K. The VCE figures come from benches/bda/vce.py, which reads every npn13G2 of the simulated netlist, so a device added later is counted.

The same script gives the headroom of the tail sources and of the bias_ct driver. The op deck writes the operating point of every MOS device with `show n : ids vds vgs vth vdss` to op_fwd.show and op_rev.show. vce.py finds the on tail as every sg13_lv_nmos with one end on tail_fwd (or tail_rev) and the other on vss, so the fingers of an extracted tail count with drain and source in either order, and the bias_ct driver as the sg13_lv_pmos between bias_ct and vcc. The PSP model reports vds and vdss in the sense in which a device conducts, so both are positive for either kind. tail_vds_margin_v is the least vds minus vdss over the fingers of the on tail in both directions, and bias_ct_headroom_v the least source-drain voltage of the driver minus the magnitude of its vdss. ngspice cuts the names of the listing to 21 characters, and a cut name that fits two devices of the netlist is refused. Each device's vds must also equal the drop between its nodes in the raw file of the same direction, so a listing from another run is refused.

The script takes the direction of each raw file from the file itself. A run is forward when dir is above 0.7 vcc and reverse when it is below 0.3 vcc, and a file of the other direction, or with dir in between, is refused. Every npn13G2 of the netlist must have its collector current in both raw files, and every npn13G2 current in a raw file must belong to a device of the netlist, so a netlist and runs of different circuits are refused with the device and both files named.

vcc must rise from 0 to vdd in 1 us or longer. At the fast corner a 10 ns ramp leaves the reference off, so neither pair is biased (Design review, section 1, DR5). The start-up bench ramps vcc from 0 to vdd in 1 us and in 1 ms, once with dir low and once with dir following vcc, toggles dir 5 us after the ramp and leaves it for another 5 us. The tail current is read from the drop across Rcm, which carries the collector current alone, and tail_ratio is the least of the drops at the end of the eight settled intervals as a share of the .op drop in the same direction. A run whose .op has no drop, or in which a settled drop exceeds 1/0.95 of the .op one, fails, because the .op is then not the live state of the reference. The runs use Gear integration with steps of a hundredth of the ramp.

`bitwain netlist DIR --corner NAME` puts the corner's libraries, temperature, supply and the schematic in front of each bench and writes the decks to DIR/decks/NAME/, with a copy of the kit's .spiceinit. They run as written:

```
cd build/bda/decks/typ && ngspice -b sp.sp
```

The copied .spiceinit sets PDK and PDK_ROOT with `setcs`, so the environment needs neither. ngspice takes its own variables ahead of the environment's, which matters on machines that export another PDK.

Each deck but startup starts its DC operating points from .nodeset lines after the schematic. The bias nodes pg, ptat_a, ptat_e, nref, rep_e, bias_ct and load_ct are set to the size model's operating point at the deck's corner, su to zero, both tails to the on-pair tail voltage, and the thermal node of every npn13G2 to zero rise. The startup deck has none, because it ramps the supply from zero and a nodeset at the live point would hide a dead reference. Without them, the first Newton steps from ngspice's junction start put the VBIC thermal nodes hundreds of kelvin high and the bias nodes hundreds of volts out. ngspice then prints the thermal limiter's NaN message and falls back to gmin stepping, and in some reverse runs the r3_cmc model reports rppd nodes past its vmax of 9.9e9 V. ngspice holds nodesets only through its first iterations, so the operating point itself does not move. Between the temperatures of its MOS fits (-40, 27 and 85 C at tt, -40 and 85 C at ss and ff for sg13_lv_nmos), the size model takes each fitted value on the line through the two nearest rows. The kit's mos_sf and mos_fs put each device half way between tt and its own slow or fast corner, so sf takes the mean of the tt and ss fits for the NMOS and of the tt and ff fits for the PMOS, and fs the reverse. tests/deck_warnings.rs runs every deck at every corner, and at three corners off the table (slow at 50 C, typ at sf, fast at fs and 1.26 V), and fails on any message listed in tests/cases/deck_warnings/messages.txt. signoff runs the bench bodies on the stand-in without these lines, so its logs still show the messages, while its figures are those of the converged point. Start-up lines inside the stand-in's subcircuit were tried on copies of the stand-in with `signoff sim signoff/bda.toml sp noise op`. They cleared every typ and fast run, the mismatch samples included, but no run at slow, because a dummy npn13G2 with all four pins on vss needs gmin stepping at 85 C with its thermal node started at zero rise, and the figures moved by at most 1.6e-5 relative. They were therefore not kept.

The crossings slow_cold, fast_hot_low, res_low_hbt_slow and res_high_hbt_fast are run outside CI with `scripts/crossings_bda.sh`, which writes each crossing's decks with `bitwain netlist` and runs op.sp and startup.sp on the stand-in netlist of build/bda. doc/crossings_bda.md gives the figures of the last run beside their rows.

The size model takes its sg13_lv_pmos fit from scripts/fit_pmos.txt, which `python3 scripts/fit_pmos.py --out scripts/fit_pmos.txt` writes from ngspice runs of a 10 um PMOS at L = 1 um, and tests/size_equations.rs holds the table in src/size.rs equal to it.

The op deck ends by calling vce.py, which is copied beside the decks, with the two raw files and the two listings, through ngspice's `shell`. ngspice ignores the exit status of that call and only sets `$shellstatus`, so the deck reads it and quits with status 1 when vce.py fails.

## 5. Route report

The RF wiring is drawn for its resistance. `bitwain size` gives every RF route a resistance budget (section 11 of size_report.md, `[routes]` in design.toml), from the share of the noise-figure margin, gain and return loss at the slow corner that the routes together may spend. `bitwain gds` builds a resistor network of every net from the drawn shapes, with the kit's nominal sheet and cut resistances, and writes build/bda/route_report.md with every RF route against its budget, the wire to every npn13G2 terminal strip, and the resistance between the pins of every net. A device pin is its terminal shapes with the current spread evenly over them, so a PCell strip counts as a distributed wire. The RF routes are listed in the following table.

| route | between |
|---|---|
| port_pin | the port pin and the port node (the collector strips of both halves on the port) |
| port_cc, port_cn, port_rf, port_rl | the port node and the port-side terminal of Cc, Cn, RF and RL |
| base_cc, base_rb | the base plate of Cc, or the base end of Rb, and the base strips of both halves |
| emitter | the emitter strips of one device and those of the other device of its pair |

The emitter strips of the two halves of a pair in each quad row are strapped on Metal3, with Via2 arrays along both strips. Each base pair crosses the axis on wires as wide as its tracks, each port runs from its pin to its track on TopMetal2 with a stack of cut arrays at either end, and the collector and emitter stubs are as wide as room allows. The sources of the mirror devices (MPA to MPD and MREF), the ground ends of the PTAT and replica resistors and the emitter of QPA take buses of their own, vcc_bias and vss_bias, each joined to its supply's main track by a single feed, so that the wiring that the tail current flows in does not set the bias.

The capacitance of each port and base node has a budget too (`port_node_ff` and `base_node_ff` in `[routes]`, section 11.1 of size_report.md), the share of the extraction allowance that sizing leaves to wire capacitance at the slow corner.

The route bench (benches/bda/route.py) prints the worst ratio of resistance to budget, which the row layout_route of signoff/bda.toml holds at 1 or less, and the worst ratio of a port or base net's extracted capacitance to its budget, which the row layout_cap holds at 1 or less. A net's capacitance is the sum of every capacitor of the simulated netlist with one end on a piece of the net, as in the symmetry section below, read through scripts/standin.py. It refuses a simulated netlist that does not carry the npn13G2 wires of the same report. The bench also derives the routes of the design from the schematic netlist (build/bda/bda.spice) as `bitwain gds` does. These are the port_pin route of each port, one route for each terminal of Cc, Cn, RF or RL on a port and of Cc or Rb on a base net, and one emitter route for each pair, or for each device and Re terminal where an Re is on the emitter net. A routes.csv in which a route is missing, given twice or not of the design is refused.

## 6. Extracted netlist

The BDA is signed off on a stand-in netlist, build/bda/bda_extracted.spice, which signoff/bda.toml names as the cell's `extracted` netlist. signoff's Magic extraction (R and C) puts every npn13G2 pin on the bare node of its net, so the wires to the HBTs, the PCell's own strips included, carry no resistance there. `make views` therefore runs `signoff extract` with the stand-in unset, and scripts/standin.py then moves the c, b and e pins of every npn13G2 but the dummies to a node of their own. The strips of one net meet at one node of Magic's network, the node with the least sum of resistances from the strips, as hbt_reach.csv gives them for every node of the route report's network. The network between the strips and that node is spliced in Kron-reduced, from hbt_reach.csv and the strip-to-strip resistances of hbt_pairs.csv, so the resistance between any two strips of a net, such as the Metal3 strap between the emitters of a pair, is the route report's. A Magic node counts only where it lies within sqrt(2) times the drawn width of a node of that network (plus one Magic unit), and it then takes that node's resistance, so the track that Magic reduces away is in the value. Every spec row at every corner, the mismatch samples and the planted faults are simulated on this netlist. The stand-in errs on the high side where far-apart strips of one net each reach a Magic node of their own, because the common node then moves part of their path onto the route report's track. This holds for the collector strips of the two halves of a port, which lie in different quad rows.

The same script appends a symmetry section to build/bda/route_report.md, with the capacitance of each RF net and chosen couplings, p against n and side A against side B. `standin.py check` compares a stand-in with its inputs, and tests/standin.rs drives the script on the cases in tests/cases/standin/.

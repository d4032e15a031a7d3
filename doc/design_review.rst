.. ---------------------------------------------------------------------------
.. design_review.rst  Design review findings and where each is covered
.. ---------------------------------------------------------------------------

=============
Design review
=============

1. Findings
===========

The design review of the plan found twelve faults, DR1 to DR12, each with a
failing case, and the plan carries a fix for every one. They are listed in the
following table. The last column names the test or run of the project that
covers each finding. Where the covering step is not built yet, the later step is
named and its row stands on signoff/pending. The figures of the failing cases
are those of the design review and of the pre-study in the plan, not runs of
this project.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 28 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR1
     - high
     - At the slow corner the pre-study gave 10.1 dB of gain and 9.9 dB of
       return loss before extraction. Extraction costs 0.2 to 0.5 dB, so
       gain_fwd and rl_in_fwd fail, and every lever (current, RL, RF) costs
       another row.
     - Halves of Nx = 8, two a side, lower re and rb. ``size`` targets 10.5 dB
       of gain and return loss at slow on the schematic. An optional
       direction-switched PMOS current assist. ``signoff sim`` at slow as soon
       as a layout exists.
     - The gain and return-loss rows of ``signoff run signoff/bda.toml`` at the
       slow corner after extraction (pending until met). Sizing over corners
       and crossings comes with the slow-corner issue.
   * - DR2
     - high
     - At bcs rppd and 85 C a T/R PTAT law gives 1.31 times the typ tail, about
       9.5 mA in all. A replica at the core's density adds 0.44 mA.
     - The current is budgeted at bcs and 85 C. ``size`` chooses the bias law
       between T and T/R or clamps it. The replica runs near IC/32.
     - The idd_fwd and idd_rev rows of the op bench at the three corners, and
       the fast_hot_low run of doc/crossings_bda.md. ``size`` prints the tail
       under the laws T and T/R (size report section 5) and builds T/R with
       VT over RPTAT. The replica QREP runs one emitter near IC/32, and the test
       sized_design_keeps_the_budget_and_the_plan_ranges holds reference,
       replica and start-up within 0.3 mA at every corner and crossing.
   * - DR3
     - high
     - At 85 C and 1.14 V the on-pair VCE is 0.29 V to 0.34 V, below the 0.4 V
       end of the npn13G2 model. At -40 C VBE rises to about 0.89 V and leaves
       the bias_ct driver 0 V to 0.12 V.
     - Binding row vce_on_min of at least 0.4 V. ``size`` checks VCE at slow
       and at the crossing. The op bench prints the tail VDS margin and the
       driver headroom.
     - The vce_on_min row (op bench, vce.py), which also prints
       tail_vds_margin_v and bias_ct_headroom_v. ``size`` aims at 0.45 V at
       slow and at 0.415 V at fast_hot_low, and doc/crossings_bda.md gives
       the slow_cold and fast_hot_low runs.
   * - DR4
     - high
     - ``sheet`` read a values file that does not exist before ``signoff run``
       on a fresh checkout, and wrote views/ in place, so the rebuilt check
       compared a file with itself.
     - ``sheet`` builds the symbol and the Verilog-A model from the design and
       its own typ run into the build folder. The datasheet is written after
       sign-off.
     - Not built yet. ``bitwain sheet`` exits with "not built yet", and the
       rows bitwain:sheet and bda:rebuilt stand on signoff/pending.
   * - DR5
     - medium
     - A self-biased PTAT reference has a zero-current solution that .op can
       return, and rows with only a maximum pass a dead block. A dir toggle
       while powered was untested.
     - Start-up device in the reference. Startup bench with supply ramps of
       1 us and 1 ms, both dir levels and a toggle. Binding row startup.
     - The PTAT reference has the start-up device MSU, and the startup bench
       gives the row startup at 1.14 V and 1.2 V. The test
       startup_device_is_needed, which deletes MSU by a patch, is a listed
       miss: without MSU the reference still starts in ngspice. A 10 ns vcc
       ramp on the stand-in netlist at fast leaves ptat_a coupled up, so MSS
       holds MSU off and the reference stays off (a transient from the issue
       on supply ramps, not rerun). The bench's ramps never reach that
       state.
   * - DR6
     - medium
     - A keep-alive current in the off pair is a reverse transconductance that
       cancels RF. At 1 percent of the tail the return loss fell from 14.4 dB to
       8.8 dB at low frequency.
     - No keep-alive. The gate of the off tail is pulled to vss by MOF or MOR,
       and the off tail is held at vcc by MHF or MHR, so the off pair's VBE is
       reverse. Any off-pair current keeps g times RF at most 0.05.
     - The op bench prints the off-pair current in both directions (vce.py),
       and tests/off_pair.rs holds g times RF at most 0.05 at slow,
       fast_hot_low and res_low_hbt_slow.
   * - DR7
     - medium
     - A gain equation without the emitter resistance overstates gain by about
       3 dB, picks RF near 418 ohm and predicts 13.2 dB for a circuit that gives
       about 9.5 dB.
     - gm_eff = gm / (1 + gm (re + RE)), with re and rb from the npn13G2 model
       card scaled for Nx, corner and temperature. re noise in the NF equation.
     - ``bitwain size`` uses gm_eff and prints re and rb at each corner. The
       test size_agreement compares the predicted gm, tail current, Cbc, gain,
       input resistance and noise factor at typ with ngspice within 25 percent,
       and a copy with the gain doubled or halved must fail it.
   * - DR8
     - medium
     - A device split into two layout halves does not match an m = 1 schematic
       in LVS, so clean LVS fails and dir_pin_swapped cannot be caught.
     - The schematic draws each of Q1 to Q4 as two halves (m = 2). Cn is sized
       for the halves. VCE is read from labelled nets.
     - The lvs check of ``signoff run signoff/bda.toml`` on the generated
       layout. The test design_seed checks that the netlist carries m = 2. The
       fault dir_pin_swapped is refused by ``make views``, because
       ``bitwain gds`` finds the dir_b label on no shape of its net.
   * - DR9
     - low
     - The quad order Q1a Q2a Q3a Q4a over Q4b Q3b Q2b Q1b maps Q1 onto Q4
       under the A and B mirror, so the directions get different wiring.
     - Order Q1a Q2a Q4a Q3a over Q3b Q4b Q2b Q1b. The mirror maps Q1 onto Q3
       and Q2 onto Q4.
     - Every ``bitwain gds`` run refuses a placement or a port, base or tail
       wiring that is not its own A and B mirror, and the test layout_mirror
       shows that a moved instance, an exchanged net or a crossover of unequal
       lengths is caught. The gain_delta rows after extraction.
   * - DR10
     - low
     - The S-probe against mu comparison swept only the near-port termination
       with the far port at Z0, so the loop could never reach (1,0), even for
       neutral_cap_x2p5.
     - A destabilising load from the load-stability circle on the far port,
       then a passive near-port termination for which the loop reaches (1,0).
     - Not built yet. ``bitwain probe`` exits with "not built yet", and the row
       bitwain:probe stands on signoff/pending.
   * - DR11
     - medium
     - The crossings had no route through the tool. ``netlist --corner`` took
       only typ, fast and slow, and signoff's ``--at`` does not change the res,
       cap and hbt mix.
     - ``netlist --corner`` takes the four named crossings, and process, res,
       cap, hbt, temperature and supply one by one.
     - The corner table takes the four crossings by name, and an unknown name
       is refused (test unknown_corner_is_refused). ``netlist`` takes
       ``--process``, ``--res``, ``--cap``, ``--hbt``, ``--temp`` and ``--vdd``
       one by one, and the test every_crossing_is_reached_by_overrides writes
       each crossing's decks alike from a main corner and its overrides. The
       op and startup benches at the crossings are in doc/crossings_bda.md.
   * - DR12
     - low
     - The requirements ask for .noise for the noise figure, and the plan used
       the .sp noise figure.
     - The noise bench uses .noise. The .sp noise figure is the second
       simulation it is compared with.
     - The test ngspice_noise_agreement compares the two within 0.3 dB at typ
       in both directions.

2. Second round: R and C extraction and route budgets
=====================================================

After the first layout, a trial with R and C extraction lost 1.8 dB of gain
and 4.8 dB of noise figure at typ in the RF routes. The second round of the
review found five faults in the changed plan, DR13 to DR17, listed in the
following table with the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 28 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR13
     - high
     - The budgets named RF, RL, Cc and Cn but not the emitters. One ohm of
       emitter route per device costs about 0.85 dB of gain and under 0.1 dB
       of noise figure, so a budget drawn from the noise rule lets it through.
     - The emitter link between the two devices of a pair gets a budget from
       the gain row. Base and emitter routes land along the whole PCell strip
       with a via row.
     - ``bitwain size`` section 11 (emitter_ohm, 0.38 ohm between the two
       devices at slow, 0.1 dB of gain). The test route_budget runs ngspice
       with 0.5 ohm at every emitter and agrees with the model within 25
       percent. It gives 0.68 dB per ohm a device at typ, below the plan's
       0.85 dB, because RF takes up part of the loss. The route report holds
       the emitter links to the budget in the row layout_route.
   * - DR14
     - high
     - R/50 holds only between the port pin and the port node. Behind the port
       node a wire adds about 2.15 times as much, so budgets spent by R/50 give
       7.3 dB of noise figure against the 6 dB row.
     - Each budget is weighted by the noise gain of its node, from the half
       circuit of ``size`` with a series resistor in every route class.
     - ``bitwain size`` section 11 prints the model weight beside the plan's
       hand weight. The test route_budget compares the model's noise and gain
       change with ngspice runs of the schematic at 2 and 5 ohm in every
       class, alone and together, and at budget at slow. Behind the port node
       the plan's weight holds. The pin route costs 2.4 times R/50, because
       the wire also raises the source resistance that the noise currents at
       the port node see.
   * - DR15
     - high
     - The stand-in for the wires that Magic leaves out ran once at typ and
       fed no row, so pin wires worth 0.4 dB of gain passed CI at slow.
     - The BDA cell's extracted netlist is Magic's R and C extraction with the
       route report's resistance of every wire to an npn13G2 pin spliced in
       (scripts/standin.py), so every row at every corner, the mismatch
       samples and the faults include them. The slow-corner aims of ``size``
       are taken with every route at its budget.
     - Every spec row of ``signoff run signoff/bda.toml``. The test standin
       checks that the stand-in matches its inputs and adds exactly the
       route report's resistances, and that one left out or changed fails.
       The gap in Magic's extraction stands on signoff/pending as a 'tool:'
       row (bitwain:pex_hbt_wires).
   * - DR16
     - medium
     - The common-mode bench varied only the ports' common mode on an ideal
       vcc. A 1 nH supply lead raises the transfer from port A's common mode
       to load_ct from 0.1 to 0.83.
     - The common-mode bench also puts vcc and vss through 0.5, 1 and 2 nH,
       and load_ct gets a damping network that carries no DC.
     - Not built yet. The rows probe_cm_mu and probe_cm_loop are written in
       signoff/bda.toml and stand on signoff/pending until the probe issue
       builds their bench.
   * - DR17
     - medium
     - The PCell's own base and emitter strips (at Nx = 8 a base strip of
       7.2 ohm end to end) are in neither the model nor Magic's extraction
       nor the generator's routes.
     - The route report reads the terminal shapes from the leaves' JSON as
       distributed wires, and base and emitter routes land along the whole
       strip with a via row.
     - The test route_report shows a strip fed at one end reading a third of
       its end-to-end resistance. The route report's section 2 gives every
       strip's wire, which the stand-in splices in.

3. Layout findings of the second round
======================================

The same review read the extracted netlist of the first layout and named six
layout faults. Each is listed in the following table with what was done. The
capacitances after the change are those of the symmetry section of
build/bda/route_report.md, written by ``make views`` on the merged layout of
this issue.

.. list-table::
   :header-rows: 1
   :widths: 30 38 32

   * - finding
     - handling
     - figure after the change
   * - A vcc Metal4 strap on the B side alone ran under the b_p coupling
       capacitor's plate (base_3 to vcc 18.3 fF, base_1 to vcc 0.12 fF).
     - Fixed. No Metal2, Metal3 or Metal4 of any net runs under a MIM plate.
     - base_1 to vcc 0.54 fF, base_3 to vcc 0.66 fF.
   * - Within a port the p line ran nearer the tails than the n line (a_n to
       tail_rev 5.64 fF, a_p 3.88 fF).
     - Still open after that round, where the emitter straps beside the
       collector wiring raised both. Within 5 percent after the layout issue.
     - a_p to tail_rev 13.98 fF, a_n to tail_rev 15.76 fF (12 percent apart);
       the same on side B. After the layout issue 13.45 fF and 13.84 fF
       (2.9 percent).
   * - Every A-side net crossed the axis on Metal2 and every B-side net on
       Metal4.
     - Answered. Two nets that exchange sides must cross each other at the
       axis, so one takes each level there. The cut counts are equal, so the
       resistance is equal on both sides. An alternation of the levels
       between pairs was tried and left the vcc trunk without a free column.
     - A against B totals within 0.5 percent (a_p, b_p), 1.2 percent (a_n,
       b_n), 0.1 percent (base_1, base_3) and 3.2 percent (base_2, base_4).
   * - bias_ct coupled 1.4 to 1.9 fF to b_p, a_n and b_n but 0.42 fF to a_p.
     - Fixed between the sides, open between p and n.
     - bias_ct to a_p and to b_p 4.31 fF each, to a_n and to b_n 0.75 fF each.
   * - The quad ring reached vss through two single-cut via stacks and 0.3 um
       Metal4 lines.
     - Fixed. Each side of the ring has a 4 um Metal1 flange with Via1 to Via3
       arrays up to a 4 um Metal4 strap that lands on the vss track with a
       Via3 array, and ``bitwain gds`` refuses straps off the A and B mirror.
     - The test layout_taps counts the cuts of every strap.
   * - The top 105 um of the cell had no substrate tap.
     - Fixed. p+ taps run around the capacitor and resistor rows, over and
       under the bias row and its pairs and at each end of it, and
       ``bitwain gds`` refuses a layout with any device more than 20 um from a
       tap (the kit's latch-up distance), naming the device.
     - Worst distance 11.90 um (RCM) over every device, 11.45 um (MPD) in the
       bias row, from ``make layout`` of the layout issue. Before the bias-row
       taps MHF and MHR were 85.4 um from a tap.

4. Second review of the plan
============================

A second reading of the plan and the specification, with nothing simulated,
gave three cases. Each held for the plan, and they are listed in the following
table with what the project does about each.

.. list-table::
   :header-rows: 1
   :widths: 6 36 30 28

   * - case
     - failing case
     - handling
     - covered by
   * - 1
     - A PTAT law referenced to an rppd gives delta-VBE/R, which follows 1/R at
       every temperature, so the tail at bcs and at wcs stands 1.22 times
       apart at 85 C whatever the law in temperature. With 0.3 mA for the
       bias, the 8 mA row leaves 7.7 mA at bcs and at most 6.3 mA of tail at
       wcs, where the plan's own scan with 6.2 mA at slow gives 10.0 dB of
       gain before extraction.
     - Still open. The bias issue must budget the slow corner at 6.3 mA of
       tail or less, or carry part of the collector current in the switched
       PMOS assist, and show it with real devices.
     - The row bitwain:bias_rppd_ratio on signoff/pending, and the gain and
       idd rows of ``signoff run signoff/bda.toml``.
   * - 2
     - The mu rows see the differential mode only. In common mode Cn adds to
       the collector-base capacitance, the user's transformer or wiring sets
       an inductive termination that no bench applies, and no CI step runs
       the S-probe.
     - Not built yet. The rows probe_cm_mu (common-mode mu with open, shorted,
       25 ohm and inductive port terminations and 0 to 2 nH supply leads)
       and probe_cm_loop (no encirclement at load_ct, bias_ct and the tails)
       are written in signoff/bda.toml.
     - Both rows stand on signoff/pending until the probe issue builds their
       bench.
   * - 3
     - A noise figure taken with the source resistor at the circuit
       temperature reads 358/290 times too little amplifier noise at 85 C.
     - Already handled. The noise bench terminates both ports without noise
       and divides by the noise of 100 ohm at 290 K at every corner.
     - The test bench_noise_hand runs the noise bench on a matched 6.02 dB
       pad in place of the BDA: 6.7256 dB at 85 C and 6.133 dB at 27 C, each
       equal to 1 + (L - 1) T / 290 within 0.01 dB.

5. Third round: the slow corner and CI time
===========================================

The third round of the review read the plan after the first bias landed and
found five faults, DR18 to DR22. DR18, DR19 and DR21 concern the tail current,
the crossing row and the headroom stack, and are answered by the gain issue.
DR20, the node capacitance, is answered by the layout issue, and DR22 by the CI
repair, as the following table gives. A row whose covering step is not built
yet names that step, and its figure stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 28 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR18
     - high
     - A reference without rppd falls with temperature (a triode-MOS
       constant-gm loop goes about as T^-0.5). Set for 7.2 mA at slow it
       gives 7.86 mA at typ and 8.93 mA at fast, so the supply row fails
       before any crossing, and at res_high_hbt_fast the on-pair VCE falls to
       about 0.26 V.
     - Every bias law is judged at typ, slow and fast first. A reference
       without rppd is used only as a clamp set just above the slow tail,
       never alone.
     - Not built yet. The gain issue adds the law table of the size report
       at every corner and crossing. The idd_fwd, idd_rev and vce_on_min rows
       and the row bitwain:bias_rppd_ratio on signoff/pending hold the
       present T/R law.
   * - DR19
     - high
     - The crossing row could not stand at a release as planned. A law of T
       times rhigh over rppd squared gives 0.90 times the slow current at bcs,
       the row ran only outside CI, and the limit is the core: RL and RF are
       rppd, so at res_low_hbt_slow the slow gain needs about 8.8 mA of tail
       whatever the reference.
     - The analysis is made at the core level. The crossing current is a
       measured row of the project's configuration, a [[spec]] with ``at``
       for fast_hot_low, pending with its figure and three attempts in
       ``out_of_reach``.
     - Not built yet. The gain issue adds the row and doc/attempts for it.
       doc/crossings_bda.md holds the crossing runs made outside CI.
   * - DR20
     - high
     - Wire capacitance alone cost 0.55 dB of gain and 1.05 dB of input
       return loss on the first layout, more than the whole 0.5 dB allowance,
       and the new layout rules (full-width crossings, via arrays, Cc split
       beside each half) add capacitance that no budget limits.
     - A capacitance budget in fF for each port and base node from the
       return-loss rows, with the allowance split between resistance and
       capacitance. The route report holds each node's extracted capacitance
       to it.
     - ``bitwain size`` writes port_node_ff and base_node_ff (23.8 fF and
       17.7 fF, size report section 11.1), the route bench prints
       worst_cap_ratio from the stand-in netlist, and the row layout_cap of
       signoff/bda.toml holds it at 1 or less. It stands on signoff/pending
       at 5.54 (base_1 97.4 fF), from ``signoff run signoff/bda.toml`` at the
       layout issue's head.
   * - DR21
     - medium
     - With the tail set for slow the on-pair VCE has no slack: 1.20 V less
       0.52 V of load drop, 0.09 V of Rcm drop and 0.19 V of tail leaves
       0.40 V at slow and 0.33 V to 0.34 V at fast_hot_low, below the model
       range, while ``size`` only warns.
     - The stack is budgeted (Rcm drop at most 0.04 V, tail near 0.17 V,
       the current assist giving at least 0.1 V more at fast_hot_low), and
       ``size`` fails below 0.45 V at slow or 0.4 V at fast_hot_low.
     - Not built yet. The gain issue adds the stack budget and the size
       tests. The vce_on_min row of ``signoff run signoff/bda.toml`` holds
       the present design.
   * - DR22
     - medium
     - Two jobs on an 8-core machine did not hold the slow steps. The run at
       c8af356 took 3,009 s without feedback_halved and four benches still to
       come, and a fault whose build remade only the netlist would keep the
       old Cn in the extraction and miss neutral_cap_x2p5.
     - Every step of ``make check`` takes the core count unless JOBS is set,
       the test binaries run side by side, and each step prints its wall
       time. The views are made in the steps design, layout and views, and a
       fault's build stops at the step its patch reaches: neutral_cap_x2p5
       remakes the views, the layout faults only the GDS.
     - The fault entries of signoff/bda.toml. The wall time of each step in
       the CI log, given in each closing note.

6. Layout findings of the third round
=====================================

The layout issue read the stand-in of the first bias's layout, at 7f58f4a, and
named the causes of its 1.74 dB loss of gain at typ. Each is listed in the
following table with what was done. The figures after the change are from
``make views`` and ``make tail-match`` at the issue's head, and from the
symmetry section of build/bda/route_report.md.

.. list-table::
   :header-rows: 1
   :widths: 30 38 32

   * - finding
     - handling
     - figure after the change
   * - Each base pair crossed the axis on a 0.3 um Z with one cut at each end
       (base_cc of base_1 9.80 ohm against 1.61 ohm, Q1b.b 29.0 ohm from CC1's
       plate).
     - Fixed. Base pairs cross at the width of their tracks with via arrays at
       each end, and the far half's stub takes the widest width that fits.
       Each Cc was not split beside its halves.
     - base_cc 5.74 ohm (base_1) and 4.91 ohm (base_2). From CC1's plate
       Q1a.b is 5.31 ohm away and Q1b.b 11.75 ohm.
   * - The port route ran 94 um of 4 um Metal3 from the pin, then 2 um
       collector stubs (port_pin 4.37 ohm against 0.72 ohm).
     - Fixed in part. Each port runs from its pin on TopMetal2 to a stack of
       cut arrays at its track's end, and the collector and emitter stubs are
       as wide as room allows, up to 4 um.
     - port_pin 3.71 ohm (b_p), 5.15 times its budget; layout_route stays on
       signoff/pending with doc/attempts/layout_route.md.
   * - Each Rb head had one Via1 cut and a 0.3 um stub (base_rb 35.5 ohm).
     - Fixed. A Metal1 pad at each head holds a cut array under a wide stub,
       and RB2 and RB4 sit where their stubs pass no collector stub.
     - base_rb at most 8.13 ohm against 10 ohm.
   * - The mirror sources took vcc and vss through 0.3 um stubs with single
       cuts (47 ohm), and the tail current was 8.7 percent under the
       schematic's.
     - Fixed. The mirror sources, PTAT and replica resistors and QPA's emitter
       take the buses vcc_bias and vss_bias with one feed each, and the tail
       source is landed in six pieces with stubs of up to 4.8 um. The tails
       stay a left and right pair, so no shared source bar or Kelvin line was
       drawn, and the vss pin lies at x = 13.5 um, not on the axis.
     - Tail current at typ +1.02 percent forward and +1.55 percent reverse of
       the schematic's 5.383 mA (``make tail-match``, limit 2 percent).
   * - Symmetry: base_1 85.0 fF against base_2 73.9 fF.
     - Answered. Base_1 and base_3 feed the outer halves of the quad, whose
       stubs run over the other row beside the partner's stubs. The common
       centroid of the plan sets which pair lies outside.
     - base_1 97.4 fF, base_2 80.5 fF (19.1 percent); base_1 37.1 fF to the
       substrate against 32.0 fF, and 12.0 fF to base_3 against 7.6 fF
       between base_2 and base_4.
   * - Symmetry: bias_ct couples 4.2 fF to b_p and 0.75 fF to b_n.
     - Still open. The bias_ct track runs beside the a_p and b_p tracks.
     - bias_ct to a_p and b_p 5.29 fF each, to a_n and b_n 0.61 fF each.
   * - Symmetry: base_1 couples 2.2 fF to vcc and base_3 none.
     - Answered. The vcc trunk from the top channel to the bias row runs on
       one side of the axis, because no mirror column is free for it.
     - base_1 to vcc 0.69 fF, base_3 to vcc 2.30 fF.
   * - (new) a_n 113.2 fF against b_n 105.9 fF.
     - Still open. QPA's emitter cannot reach the vss_bias track beside the
       bias row, because the ptat_a stub and its own ring's ties hold its
       column, so it reaches a second bus track over the quad through 0.3 um
       Metal5. That stub passes under Q4b's collector stub on side A only.
     - a_n 47.8 fF to the substrate against 41.2 fF for b_n (6.7 percent);
       QPA.e 124.8 ohm from the vss pin.
   * - The tap check measured only devices at or above the quad ring.
     - Fixed (section 3).
     - Every device within 11.90 um of a tap.

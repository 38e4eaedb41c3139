Design review
=============

The plan was reviewed once before design work by three reviewers. Each hunted one kind of failure through the whole design (ordinary operation, limits and mode changes, and budgets) and worked cases through with small ngspice decks of the PDK's npn13G2 models. A second review read the plan and the specification only and simulated nothing. It gave four more cases, numbered S1 to S4 below. No finding eased a limit.

Findings of the plan's review
-----------------------------

Where a covering test is not built yet, the pending row that stands for it is given in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 22 22 11

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
     - Status
   * - 1
     - The noise bench held the source resistor at 290 K with ``temp=16.85``, but ngspice measured it as noisy as a 317 K resistor at every ``.temp``. A true 4.0 dB NF read 3.77 dB, so a 4.2 dB design would pass.
     - serious
     - The source is noiseless (``noisy=0``) and its 4kTR at 290 K is added in the control script.
     - Noise bench test. A matched attenuator of loss L at temperature T must read 10 log10(1 + (L - 1) T / 290) within 0.01 dB at 27 C and 85 C.
     - Fixed. tests/test_benches.py: test_noise_of_a_matched_attenuator at 3 and 10 dB of loss and 27 and 85 C, and test_noise_is_not_read_at_another_temperature
   * - 2
     - Stretch rows decided sieve stages. A 6.4 mA candidate that met every binding row left at stage 1, while a 5.8 mA one that failed ip1db scored better. With sigma/mean of about 0.08 to 0.14 from the 10% area mismatch, idd_mc would reject every final point, and rxsw20 has stretch rows only.
     - serious
     - Only binding rows decide a stage. Stretch rows are measured and carried, and the objective ranks feasible candidates only.
     - Sizer test. A candidate over the idd stretch limit that meets every binding row must reach stage 5 and rank above every infeasible one.
     - Fixed. tests/test_sieve.py: test_stretch_idd_ranks_above_every_miss, and tests/test_drivers.py: test_idd_over_its_stretch_limit_ranks_above_every_miss for the drivers' ordering. The mismatch stage runs on the feasible candidates of a full sizing run in rank order (test_size_runs_the_mismatch_stage_on_the_best_feasible_candidate)
   * - 3
     - The sizer's header loaded no compiled models. Every rppd (r3_cmc) failed with "Unable to find definition of model" and the spiral library's rsh_tm2 was undefined, so every candidate would have been a failed run.
     - serious
     - Each run folder gets a .spiceinit that loads the PDK's OSDI models, and the corner parameters are written as ``.param`` lines.
     - The op bench on a netlist with one rppd and one spiral must run at every corner from an empty HOME.
     - Fixed. tests/test_ngspice.py: test_op_bench_runs_with_rppd_and_spiral at all nine corners
   * - 4
     - The input device's VCE (k VCC less the cascode's VBE) is highest at 2.625 V and 85 C, which no corner held. A test cascode reached 1.50 V there while every listed corner stayed under 1.40 V. Stage 1 also ran op at tt only.
     - serious
     - The vce row runs at every corner and at every combination of 2.375, 2.5 and 2.625 V with -40, 27 and 85 C. Stage 1 runs the same conditions.
     - The vce row with its supply and temperature conditions, and a sizer test in which stage 1 rejects a point that fails only at 2.625 V and 85 C.
     - Fixed. tests/test_sieve.py: test_lna20_bias_stage_rejects_a_miss_at_the_hot_high_supply_condition, and ``sieve-sizer check`` judges vce at all nine corners and their 8 other conditions
   * - 5
     - With the reference current set by a resistor from VCC, a sketch spread the gain from 8.8 dB (slow_hot) to 18.7 dB (fast_cold). At 30 dB of fast_cold gain, an ip1db of -20 dBm needs +9 dBm of output compression, which the 1.4 V VCE limit cannot give.
     - serious
     - PTAT reference current for the mirrors, and gain_max_db is printed.
     - The sizer's worst-case table of the sized point shows the gain at all nine corners.
     - Open. The reference is PTAT and gain_max_db is printed. At the starting point the least gain is 17.6 dB (slow_hot) and the greatest 28.0 dB (fast_cold), a spread of 10.4 dB that now comes from the devices' corners and temperature rather than from the bias. At the best point of the earlier template it spanned 20.7 to 29.9 dB, and the compression point failed at fast_cold. At the sized point it spans 20.9 to 27.3 dB, and the compression point holds at every corner on the schematic (R5)
   * - 6
     - P1dB by bisection took 30 transients per corner of 3 to 9 s each (the npn13G2 thermal time constant is about 5 ns), so 90 to 260 s per corner against 60 s. A CI smoke run that reached stage 4 would exceed 60 minutes on 2 cores by itself.
     - serious
     - One staircase transient per frequency and bias time constants of at most 2 ns. The CI smoke run stops at stage 3 and is bounded by a run count. The budget is restated from measurement.
     - P1dB bench test on a tanh amplifier with an analytic compression point, and the CI timing recorded from the first full run.
     - Open. The staircase bench is built and tested on tanh stages, one of them with a gain that drifts with a 5 ns lag. Because the npn13G2 model heats itself with a time constant of 4 to 5 ns, each level near -1 dB is extrapolated to its settled value. At the starting point the nine corners took 423.4 s of CPU in ``sieve-sizer check`` at commit f7fd26d, 26.6 to 65.7 s each, so fast_cold and hb_rw_cw (60.5 s) are still at or over 60 s. ``signoff run signoff/lna20.toml`` took 265 s on 2 cores. On the first extracted netlist (commit f5f1f55) the bench took 193.4 to 255.0 s per corner, over the 60 s at every corner (lna20 datasheet, Budget).
   * - 7
     - Magic's resistance extraction can fail on a cell without MOS, and lna20_core has none. The extracted figures would then lose the strap resistance.
     - serious
     - Resistance extraction is tried first on the first core layout. The fallback is parasitics "c" with the strap resistance added by the composer.
     - The first extraction of lna20_core. If the fallback is used, a strap test cell is compared with Magic's resistance.
     - Tried, and the resistance extraction holds. ``make lna20-pex`` (``signoff extract signoff/lna20.toml lna20_core`` with parasitics "rc") at commit 0d6ada5 wrote 245 wire resistors and 475 capacitors for lna20_core, and ``signoff run signoff/lna20.toml`` passes its pex check, so the fallback is not used. With the ptap1 ties, the extraction at commit f5f1f55 holds 401 wire resistors and 2130 fF. Magic gives the wires to an npn13G2 no resistance (a note of signoff), so the stubs of the HBTs carry capacitance only
   * - 8
     - le_half does not fail S11 in a sound design. With rb, re and the L1 loss near 20 ohm, halving the degeneration leaves S11 at -13 to -15 dB. q1_one_emitter moves the gain by 0.1 to 0.4 dB at Nx = 8, and a fault entry names one row, so "gain or NF" cannot be written as two entries.
     - serious
     - The hand estimate predicts each shift before layout, and q1_one_emitter is one entry on the predicted row. A miss is listed with its numbers and not forced.
     - The fault entries for le_half and q1_one_emitter, and the hand estimate's predictions recorded in this document.
     - Planted and judged after extraction, where none is caught because gain and S11 miss without the faults (table below, lna20:faults:le_half, lna20:faults:q1_one_emitter, lna20:faults:cascode_base_grounded)
   * - 9
     - Shortfalls were unbounded (mu and dB(S21) have no lower bound), so no fixed stage penalty kept the stage order. A failed run scored infinity, which COBYLA and pymoo cannot take.
     - minor
     - The shortfall s is normalized by the limit's absolute value and saturated as s/(1+s). The stage penalty is one more than the number of rows a stage decides, and a failed run scores its stage's ceiling.
     - Sizer tests with a candidate at each stage boundary, the s11 row (a negative limit) just past its limit, and a failed run.
     - Fixed. tests/test_sieve.py: test_stage_boundary, test_negative_limit_just_past, test_failed_run_scores_ceiling, and tests/test_search.py: test_failed_run_scores_the_ceiling_of_its_stage
   * - 10
     - The spiral model scaled both top metals by 3500 ppm/K, which is the Metal2 to Metal5 value. TopMetal2 has 3800 ppm/K and TopMetal1 3700 ppm/K (process specification, section 2.13).
     - minor
     - Each layer uses its own coefficient.
     - tests/test_spiral_model.py, the series resistance ratio between 85 C and 27 C.
     - Built
   * - 11
     - Every run loaded cornerMOSlv, about 0.15 s of parsing, so stages 1 to 3 cost about 5.8 s per candidate against 2 s, although lna20 has no MOS.
     - minor
     - cornerMOSlv is loaded only for blocks that declare MOS devices.
     - The sizer's benchmark of CPU time per stage.
     - Fixed for cornerMOSlv. tests/test_ngspice.py: test_mos_models_only_when_declared. ``perf/sizing.py`` prints the CPU of each stage. Stages 1 to 3 still cost about 10 s of CPU for a candidate that reaches stage 3 (27 op runs in stage 1 and 72 more runs in stage 3), because the vce row alone asks for 81 op runs, so the 2 s budget is not met
   * - 12
     - Spirals one diameter apart cannot fit six spirals and their markers in the 250000 um² area goal (one row is 1319 by 197 um).
     - minor
     - The spacing follows from a coupling bound of 1% and is checked by the own layout rule.
     - tests/test_rules.py, two spirals just closer than the 1% coupling spacing must fail.
     - Built. ``layout/lna20_cell.py`` places the six spirals of the sized point in one row at the 1% coupling spacing, and ``make lna20-layout`` runs the own layout rule on the drawn lna20. Its bounding box is 540660 um², so the area goal is missed (release:lna20-stretch-area)

Findings 2 and 4 came from more than one reviewer and are merged.

Fault predictions at the starting point
---------------------------------------

Finding 8 asks for the hand estimate's prediction of each LNA fault before it is planted. The table gives the least gain and the greatest S11 over 19.7, 20.35 and 21 GHz at tt, from ``python -m sieve_sizer.hand blocks/lna20/lna20.toml --point blocks/lna20/start.toml --faults`` at commit 6706ed2. The hand columns come from the nodal model of ``sieve_sizer/hand.py`` with the bias read from ngspice, and the bench columns from the sp bench on a copy of the netlist with the fault in place.

.. list-table::
   :header-rows: 1

   * - Case
     - Hand gain (dB)
     - Hand S11 (dB)
     - Bench gain (dB)
     - Bench S11 (dB)
   * - nominal
     - 23.81
     - -16.26
     - 22.40
     - -22.63
   * - le_half
     - 26.29
     - -15.33
     - 24.50
     - -9.87
   * - q1_one_emitter
     - 23.45
     - -16.53
     - 22.18
     - -23.59
   * - cascode_base_grounded
     - no path
     - no path
     - -114.69
     - -3.03

The hand model predicts that le_half leaves S11 at -15.3 dB, inside the -10 dB limit, while the bench reads -9.87 dB, just outside it. The hand model lacks the series loss and the feedback capacitance that set the real part of the input when L2 is halved, and a fault that the bench catches by 0.13 dB at one corner is not a robust catch. q1_one_emitter moves the gain by -0.36 dB (hand) and -0.22 dB (bench) and the noise figure by 0.05 dB (hand), so no row catches it at the starting point, whose least gain at tt is 2.4 dB above the limit. cascode_base_grounded has no path through the hand model, whose cascode bases are AC grounded by construction, and the bench loses all gain. These were predictions on the earlier template, made before the faults were planted at the sized point (see below).

Fault predictions at the sized point
------------------------------------

The faults are planted in the specification (le_half, which draws L2 at 40.5 pH, half of the sized point's 81 pH, because the box of l2_ph stops at 60 pH) and in the template (q1_one_emitter, cascode_base_grounded), and ``signoff run signoff/lna20.toml`` judges each on the schematic. q1_one_emitter draws xq1 with one emitter fewer and leaves every other value of the point as it is, so the mirror feeds and the second stage keep their sizes. The table gives the hand estimate and the sp bench at tt from ``python -m sieve_sizer.hand blocks/lna20/lna20.toml --point blocks/lna20/sized.toml --faults``, and the row that signoff's fault run read at its worst corner, both at commit 2db706e, with the spiral model refitted on the wider solver comparison. The sized point was sized on the earlier model and has not been sized again on this one.

.. list-table::
   :header-rows: 1

   * - Case
     - Hand gain (dB)
     - Hand S11 (dB)
     - Bench gain (dB)
     - Bench S11 (dB)
     - Signoff, worst corner
   * - nominal
     - 25.72
     - -12.89
     - 23.97
     - -22.43
     - gain 20.41 dB, S11 -14.69 dB
   * - le_half
     - 28.16
     - -13.95
     - 26.12
     - -12.56
     - S11 -10.12 dB at slow_hot, not caught
   * - q1_one_emitter
     - 25.34
     - -12.59
     - 23.75
     - -19.97
     - gain 20.23 dB at slow_hot, not caught
   * - cascode_base_grounded
     - no path
     - no path
     - -108.91
     - -4.17
     - gain -52.71 dB at hw_rw_cb, caught

le_half is no longer caught. On the earlier spiral model it read -9.09 dB at slow_hot and -9.50 dB at hw_rb_cw, a catch that rested on the slow devices, and on the refitted model its worst corner reads -10.12 dB. The drawn L2 of 40.5 pH has an inner diameter of 16.88 um, below the least compared diameter of 22 um. The hand model again predicts no catch (-13.95 dB at tt), because it lacks the series loss and feedback capacitance that set the input's real part when L2 is halved. q1_one_emitter moves the least gain by -0.18 dB at slow_hot, against -0.38 dB from the hand estimate and -0.22 dB from the sp bench at tt, and the sized point keeps 0.41 dB above the limit at slow_hot, so no row catches it. The earlier patch, which lowered q1_nx in the point, also re-sized the mirror feeds and moved the gain by -0.37 dB. Both stay listed as misses in the pending list, and the design is not reshaped to catch them. cascode_base_grounded removes all gain.

The fault entries now name the rows after extraction, and ``make lna20`` draws and extracts each faulty design, whose layout follows its netlist, so DRC, LVS and pex pass under each of the three. In ``signoff run signoff/lna20.toml`` at commit f5f1f55 none of them is caught, because s11 (-4.62 dB at slow_hot) and gain (5.13 dB at slow_hot) already fail without a fault. They are listed in the pending list until the design meets those rows after extraction.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 25 18 14

   * - Case
     - Failing case
     - Fix or planned rule
     - Covering test or run
     - Status
   * - S1
     - The extracted netlist leaves out strap inductance, so sign-off could pass a detuned LNA. Magic gives lna20_core only R and C, and the composer adds only the six spirals. The 1% coupling spacing makes 50 um straps natural, at about 25 pH for 50 by 10 um. A 150 pH load with one such strap at each end is about 200 pH, which moves a 20.35 GHz tank near 17.6 GHz against a band 1.3 GHz wide.
     - Planned. The composer adds the partial inductance of every RF strap and ground return from the model's filament approximation. The sizer uses the same estimates, and every extracted row must hold with them present.
     - The extracted rows of lna20 with the strap inductances in the composed netlist.
     - Built in the composer, open in the design. The layout generator writes each port's strap and the composer adds its partial inductance as strap_la and strap_lb of inductor2. tests/test_compose.py holds the bar formula to Rosa's formula worked by hand. At commit f5f1f55 the straps are 8.4 to 253.2 pH, and after extraction lna20 misses gain (5.13 dB), nf, s11 and s22 (lna20 datasheet, Layout and extraction). The template does not carry the strap estimates yet, so the sizer has not seen them (lna20:spec:gain and the other rows).
   * - S2
     - A closed guard ring is a shorted turn. A ring built from ptap1 carries Metal1 and closes a low-resistance loop. For a one-turn spiral of 60 um radius inside a 5 um wide ring of 80 um radius, the ring is about 10 ohm against 55 ohm of reactance at 20 GHz, with a coupling of about 0.37. The spiral loses about 13% of its inductance and the tank moves up about 1.3 GHz.
     - The p+ diffusion ring stays closed, but its Metal1 is opened once. The shield is four combs, one per side, each joined to the ring's Metal1 by a single stub, so no metal loop closes around a spiral. The own layout rule fails any closed metal loop in the ring or the shield and any unslotted shield, and it runs on the spirals test cell in ``make spirals``.
     - tests/test_rules.py: test_ring_with_closed_metal_fails, test_closed_loop_fails, test_solid_shield_fails, and tests/test_spiral_layout.py: test_test_cell_passes_the_layout_rule.
     - Fixed
   * - S3
     - rfout is specified as DC blocked, but the grounded output inductor L6 ties rfout to gnd. A next stage biased at 0.8 V would be shorted.
     - Planned. A series MIM between L6 and rfout (or L6 returned to ground through a MIM), sized with the match, and a check that rfout has no DC path to any net.
     - The DC path check on rfout.
     - Fixed. xc4 follows L6. tests/test_netcheck.py finds no DC path from rfout to any net of the rendered schematic, and fails on a copy with L6 on rfout
   * - S4
     - The LNA relies on an ideal supply at 20 GHz. A 150 pH supply lead is about 19 ohm at 20.35 GHz, comparable with the load spirals, and couples the stages through vcc.
     - Planned. A damped MIM bypass from vcc to gnd inside the block and a stated range of supply impedance.
     - The sp, noise and p1db benches at both ends of the supply impedance range and at leads inside it.
     - Fixed. xcrf and the damped pair xcdec, xrdec, and each stage fed from its own bypassed node (R6). The sp and noise benches run seven supply ends and the p1db bench three, and each prints the worst end, tested by test_sp_takes_the_worse_supply_end, test_noise_takes_the_worse_supply_end and test_p1db_takes_the_worst_supply_end

Findings after the first landing
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 22 18 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R1
     - The two- and three-turn spirals were drawn open. The TopVia2 arrays sat on the two turn ends that the TopMetal2 bridge already joins, and the TopMetal1 underpass touched neither of its own ends, so a field solver saw a 28 to 35 fF capacitor between the ports and a connectivity extraction found 3 and 5 nets. DRC, the kit's LVS deck (which recognizes inductor2 by marker, pins and texts) and the extracted bench (which simulates the pi model) all passed.
     - serious
     - The landings follow the underpass to its own ends. The own layout rule requires TopMetal2, TopVia2 and TopMetal1 inside each IND region to form one net that reaches LA and LB, with no closed loop and no stub.
     - tests/test_rules.py: test_spiral_as_drawn_before_the_fix_fails, test_turns_shorted_by_a_topmetal1_bar_fail, test_spiral_without_topvia2_fails, and tests/test_spiral_layout.py: test_winding_is_one_net, test_test_cell_spirals_are_one_net_each.
     - Fixed
   * - R1a
     - The loop rule clipped metal to the guard ring's hull before it looked for holes, so a Metal1 loop around a spiral that crossed the ring's outer edge, or lay just outside the ring, was not found.
     - serious
     - Metal polygons are taken whole, and any hole that overlaps the ring's hull fails.
     - tests/test_rules.py: test_closed_loop_fails with the loops metal1_across_ring_edge and metal1_outside_ring.
     - Fixed
   * - R1b
     - Loops are found layer by layer, so a loop closed through a via (a Metal1 frame completed by a Metal2 bar) is not seen.
     - serious
     - None yet.
     - tests/test_rules.py: test_loop_closed_through_a_via_fails, kept as an expected failure.
     - Listed miss
   * - R2
     - The pi model's inductance was 14 to 17% above the field solver at 20 GHz and its Q 20 to 50% above, and its loss was frozen at 20 GHz. A tank sized on it would sit about 7% low, more than the band.
     - serious
     - The inductance is a closed form of the partial-inductance sum, calibrated on four solver runs. The series branch is an R-L ladder of a one-face slab's internal impedance with a crowding factor, a guard-ring loss section and a sidewall capacitance. ``make em`` writes the solver results to models/em.
     - tests/test_spiral_model.py: test_model_against_the_field_solver on every compared point of the solver runs, test_ngspice_branch_follows_python.
     - Open. Since the comparison was widened (F2), the model misses 24 of the 52 compared points of eleven runs (release:spiral-model-em).
   * - R3
     - The guard ring's Metal1 is opened once, but its p+ diffusion stays closed and is contacted on both sides of the opening, so the salicided diffusion bridges the cut and the ring still acts as a lossy secondary. Two solver runs of one_turn_150, before and after the diffusion and contacts were added to the solved structure, gave 135.3 pH and Q 14.4 against 131.2 pH and Q 12.0 at 20 GHz, a 3% loss of inductance and 17% of Q. The path through the contacts is inferred and was not isolated by a run.
     - serious
     - None yet. Keeping the contacts back from the opening, or a salicide block over the diffusion there, would raise the bridge's resistance. The model carries the loss as its ring section, fitted on the runs as drawn.
     - The solver runs in models/em, all with the diffusion and contacts.
     - Open

   * - R4
     - mu of lna20 tends to 1 at the low end of the sp bench's sweep, because the series MIM at the input makes the port nearly lossless there. At the starting point and tt, mu - 1 is 9.4e-8 at 10 MHz and grows tenfold per decade to 0.097 at 10 GHz (a copy of the sp bench at tt that also prints the mu vector, not kept). The row holds, but only as long as the input keeps some loss, and the sizing margin of 0.05 on mu cannot be met below about 6 GHz by any point.
     - serious
     - The specification file gives mu no sizing margin, and the limit stays as written.
     - ``sieve-sizer check`` prints mu_min at every corner.
     - Fixed in the sizing margins. The row's own margin at extraction still rests on the input's loss

   * - R5
     - The input compression point of lna20 is set by its bias feeds and by the supply impedance, not by the output swing alone. At hw_rb_cb the p1db bench read -26.1 dBm with the mirror feed resistor rf_ohm at 1 kohm, -24.1 dBm at 500 ohm and -28.0 dBm at 2 kohm (the point of blocks/lna20/retuned.toml at commit 1039d03 with rfb_ohm 1100, cfb_ff 1000, l3_ph 51, rl2_ohm 16 and cbe1_ff 61, one run of the bench at that corner each). The rectified base current under drive drops across the feed and starves the input devices. The end behind 0.5 ohm and 250 pH of supply lead is 2 to 3 dB worse than the direct end at every frequency. A smaller feed costs noise figure (3.71 dB at slow_hot with 500 ohm against 3.22 dB, from the noise bench at the nine corners), because the feed shunts the input.
     - serious
     - Fixed on the schematic, after a second diagnosis showed that the feeds were not the main limit. A transient at fast_cold behind the supply lead, at -40 and -22 dBm, found the first stage within 0.2 dB of linear and the second stage 1.4 dB compressed. The series damping resistor of L5 dropped the collector of xq4 by 0.20 V as the current rose under drive, and xq4 neared saturation at the trough. The damping resistor now sits across L5, and the second stage has its own supply resistor and bypass. The feeds are unchanged (lna20 datasheet, Sizing).
     - The p1db bench at every corner (``sieve-sizer check``).
     - Fixed on the schematic. At the sized point the p1db bench reads -16.97 to -18.21 dBm over the nine corners (the least at fast_cold). After extraction (commit f5f1f55) it reads -10.29 to -12.51 dBm, because the gain there is 11 to 19 dB lower
   * - R6
     - Leads of 10 to 25 pH resonated with xcrf, and vcc coupled both loads, failing S22 and ip1db.
     - minor
     - xrs1 and xcs1 feed the first stage.
     - The sp, noise and p1db benches' inner leads.
     - Fixed

The closed diffusion ring of S2 still forms a loop. It was estimated at several hundred ohm and its coupling taken as negligible, but the field solver shows a 3% loss of inductance and 17% of Q through it (R3).

Cases of the review of the changed plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 34 7 22 18 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - F2
     - The box must keep every spiral where the model is compared with the field solver, but the solver runs held one-turn spirals of d 52 to 71 um only, while lna20's sized point needs one turn at d 205 um (L1) and 134 um (L5 and L6), and the box let the widths go down to 4 um.
     - serious
     - The solver runs were widened to the sized point's spirals and to the ends of a box around them, with a mesh plan that fits a spiral of 240 um in memory. The box of blocks/lna20/lna20.toml was narrowed to the compared range, and a test holds the box and every committed point to it.
     - The solver runs one_turn_500 (L1), one_turn_300 (L5, kept out of the fit), one_turn_70 (L3), one_turn_50 (w 8 um, d 22 um), one_turn_600 (w 10 um, d 240 um) and two_turn_700 (two turns, w 8 um, d 85 um) in models/em, by ``make em`` with layout/em.py of commit d5dba3f (cc30e50 for one_turn_600's frequencies). tests/test_spiral_range.py: test_lna20_box_lies_inside_the_compared_range, test_committed_points_lie_inside_the_compared_range and test_copy_with_l1_w_low_at_four_um_fails, and tests/test_spiral_model.py: test_model_against_the_field_solver on every compared point.
     - Open. The box and every committed point lie inside the compared range, but the model misses 24 of the 52 compared points, among them the sized point's L1 (Q 32.8% high at 5 GHz, L 14.4% low at 40 GHz) and the kept-out L5 (Q 23.8% high at 5 GHz) (release:spiral-model-em).

A fault or case that the design does not catch stays listed here as a miss with its numbers. The design is never reshaped to catch it.

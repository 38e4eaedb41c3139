lna20: 19.7 to 21.0 GHz low-noise amplifier
============================================

lna20 is the receive LNA of a Ka-band satellite terminal. It contains two cascode stages of npn13G2 devices with inductive emitter degeneration, follows the topology of the LNA in the thesis Building blocks for a reconfigurable Ka-band Tx/Rx SatCom user terminal antenna in SiGe BiCMOS, chapter 5 (low noise amplifier), and is built from the SG13G2 kit's npn13G2, cap_cmim and rppd devices and six spirals of the project's generator. The block is specified in ``signoff/lna20.limits.toml`` and sized by ``sieve-sizer`` against ``blocks/lna20/lna20.toml``. This sheet describes the schematic, and its last section the layout and the figures after extraction. The committed netlist ``blocks/lna20/lna20.spice``, which ``signoff`` judges, is rendered at ``blocks/lna20/sized.toml``, the sized point (see Sizing). The layout is drawn by ``layout/lna20_cell.py`` and extracted by ``make lna20-pex``, and ``signoff`` judges every row on that extraction (see Layout and extraction).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rfin
     - input
     - 50 ohm RF input, DC blocked by xc1
   * - rfout
     - output
     - 50 ohm RF output, DC blocked by xc4
   * - vcc
     - supply
     - 2.5 V, 5%
   * - gnd
     - ground
     - ground and substrate

Every figure of this sheet holds with the grounds of the RF source, the load and the supply joined to gnd at one node, as in every bench of the project. Inductance shared between the block's gnd and those grounds is not covered, because it adds to the emitter degeneration and feeds the output stage's current back to the input.

Circuit
-------

The netlist is rendered from ``blocks/lna20/lna20.spice.j2`` in two levels. ``lna20_core`` holds every device but the spirals, and ``lna20`` places the core and the six ``inductor2`` spirals (model in ``models/spiral.lib``, datasheet ``doc/spirals.rst``).

Signal path
~~~~~~~~~~~

The input is matched by the series MIM xc1, which is also the DC block, and the series spiral L1. The first stage is xq1 under the cascode xq2, with L2 from the emitter to gnd. A MIM xcbe1 across the base and emitter of xq1 lowers the device's effective transit frequency, so that the real part of the input, about rb plus gm L2 over the base-emitter capacitance, reaches 50 ohm with an L2 of about 100 pH and a device current of a few mA, and so that L1 resonates the input at the band centre. The first collector load is the two-turn spiral L4 in series with the rppd xrl1, which lowers its Q for stability. Both are fed from vc1, the first stage's own supply node, which xrs1 (10 ohm) drops from vcc and xcs1 (3 pF) bypasses.

The interstage MIM xc2 feeds the second stage, xq3 under xq4, with L3 from the emitter to gnd. xq3 is drawn m times so that the second stage carries about twice the current of the first, for output compression. The series pair xcfb and xrfb feeds the collector of xq4 back to the base of xq3. The second collector load is L5, damped by the rppd xrd2 across it. Both are fed from vc2, the second stage's own supply node, which xrs2 drops from vcc and xcs2 bypasses. A damping resistor in series with L5, as in the first stage, dropped the collector's DC voltage as the stage's current rose under drive, and that drop set the compression point. xrs2 takes the VCE of xq3 and xq4 below the vce row at 2.625 V, where the cascode's VBE at -40 C left xq4 above 1.4 V, and xcs2 holds vc2 against the supply lead.

The output is matched by the series MIM xc3 and the grounded spiral L6, and the second series MIM xc4 keeps rfout free of any DC path. L6 cannot sit on the collector side of xc3, where it would short vcc through L5.

Bias
~~~~

The reference xqr carries a current set by a Widlar bandgap cell: xqr and the eight-emitter xqp share a base, xrp sets their delta-VBE as a current proportional to absolute temperature, xr1 (1.0 kohm) and xr2 (2.0 kohm) hold the two branch currents in a 2 to 1 ratio, and xqg closes the loop. The two resistors are kept small so that the cell's output bg, which is the collector of xqg, stays near 1.2 V. With 2 and 4 kohm it sat at 1.54 V at tt and put 1.63 V across xqg at 2.625 V and 85 C, above the 1.4 V of the vce row, and with 1.2 and 2.4 kohm it still reached 1.39 V. xrc feeds the cell from vcc. Both input devices mirror xqr through the feeds xrf1 and xrf3, with ratios of q1_nx and q3_nx times q3_m. xrb between the reference's collector and base drops as much base current as the feeds do, so the mirror ratio holds when the current gain moves with corner and temperature. A reference set by a resistor from vcc was found in the plan's review to spread the gain by about 10 dB between slow_hot and fast_cold.

The cascode bases share the divider xrdt and xrdb from vcc, bypassed by xcvb. The input device's VCE is the cascode base voltage less the cascode's VBE, so the divider ratio sets the split of the supply between the two stacked devices, and the vce row is judged at every corner and at every combination of 2.375, 2.5 and 2.625 V with -40, 27 and 85 C.

vcc is bypassed inside the block twice: xcrf, an undamped MIM for the band, and xcdec in series with the rppd xrdec, which damps the resonance of an external supply lead with the bypass. The block is specified for a supply impedance from zero to 250 pH in series with 0.5 ohm, and every row holds over that range. A lead of 10 to 25 pH resonates with xcrf just above the band, where vcc then presents a few ohms. Each stage takes its load current from its own bypassed node (vc1 behind xrs1, vc2 behind xrs2), so the two loads do not share that impedance, which reaches each of them only through its own RC divider. The sp and noise benches run five inner leads as well as both ends of the range, and the p1db bench a 20 pH lead and both ends (see Benches).

Starting point
--------------

The starting point ``blocks/lna20/start.toml`` was chosen by reasoning from the thesis's LNA and the npn13G2 model, and checked with small ngspice runs at tt, slow_hot and fast_cold. It is not sized, and it misses rows (see the figures below).

.. list-table::
   :header-rows: 1

   * - Part
     - Start
     - Reason
   * - xq1
     - Nx = 10, about 3.5 mA
     - the largest npn13G2, so that its base resistance adds the least noise; its base-emitter capacitance (about 50 fF at that current) and xcbe1 (70 fF) give about 120 fF to resonate
   * - L1, L2
     - 500 pH one turn, 100 pH
     - L2 sets the real part of the input; L1 with L2, xc1 and the input capacitance resonates at about 20 GHz
   * - xq2, xq4
     - Nx = 5 and 8
     - a cascode smaller than its input device adds less capacitance at the cascode node
   * - L4, xrl1
     - 600 pH two turns, 25 ohm
     - resonates the capacitance of the cascode collector and of the second stage's input near the band
   * - xq3
     - Nx = 10, m = 2, about 7 mA
     - output compression: about +2 dBm of output 1 dB compression needs a few mA of swing in the load
   * - L3, L5, L6
     - 60, 200, 250 pH
     - L5 with the output pair xc3, xc4 and L6 matches the collector to 50 ohm
   * - xrp, xrc
     - 450 ohm, 1200 ohm
     - xrp sets the reference current; xrc feeds the cell with enough current for xqg at 2.375 V and 85 C
   * - xrdt, xrdb
     - 1300 ohm, 5700 ohm
     - a ratio of 0.81 puts about 1.2 V across each device of the cascode, and with xcvb (1.8 pF) a time constant of 1.9 ns
   * - xcrf, xcdec, xrdec
     - 2 pF, 10 pF, 6 ohm
     - the damping resistor is close to the characteristic impedance of 250 pH with 10 pF

Benches
-------

The four benches in ``benches/`` are plain ngspice decks that ``sieve-sizer`` and ``signoff`` share. The sp and noise benches run one instance of lna20 at each supply end of the table below in turn, by altering the lead between an ideal supply source and vcc, and print the worst figure over the seven ends. The p1db bench instantiates lna20 once for each of its three ends, each with its own supply source, drive, source and load, and every end climbs its own staircase in the same transient. ip1db_min_dbm is the least over the ends and frequencies, printed only when every end found its 1 dB point at every frequency. A run in which an end settles at more than three times the direct end's supply current, or at less than a third of it, prints nothing (sizer reference, Failed runs). Every figure is printed once as ``name = number`` with ten digits. A figure that cannot be formed is not printed, so its run fails.

.. list-table::
   :header-rows: 1

   * - Supply end
     - Lead
     - Benches
   * - direct
     - none
     - sp, noise, p1db
   * - 250 pH
     - 250 pH and 0.5 ohm
     - sp, noise, p1db
   * - 20 pH
     - 20 pH and 0.04 ohm
     - sp, noise, p1db
   * - other inner leads
     - 10, 12.5, 15 and 25 pH, with 0.02, 0.025, 0.03 and 0.05 ohm
     - sp, noise

The resistance of an inner lead is 0.5 ohm scaled with its inductance.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures
   * - op
     - operating point
     - vce_max_v over the seven npn13G2 (xq1 to xq4, xqr, xqp, xqg), idd_ma
   * - sp
     - S-parameters, 27 points from 19.7 to 21 GHz, and 50 points per decade from 10 MHz to 110 GHz for mu
     - gain_min_db, gain_max_db, s11_max_db, s22_max_db, mu_min, mu_min_rf
   * - noise
     - noise analysis over the band with a noiseless 50 ohm source, its 4kTR at 290 K added in the control script
     - nf_max_db
   * - p1db
     - one transient per frequency (19.7, 20.35 and 21 GHz) with a staircase of available input power
     - ip1db_min_dbm, the input 1 dB compression point interpolated between settled levels

The npn13G2 model heats itself with a time constant of 4 to 5 ns, and after each step of input power the gain of lna20 drifts by 0.05 to 0.15 dB with it. Cutting the bias network's bypass capacitors to a tenth left that time constant unchanged, so the drift comes from the devices and not from the bias. Near 1 dB of compression the drop changes by only about 0.1 dB per dB of input, so a level read 0.03 dB before it settles moves the compression point by about 0.3 dB. The p1db bench therefore extrapolates each level near -1 dB to its settled value. The first level that settles from a clear drift is extrapolated as a single exponential, and later levels, at every supply end and all three frequencies, with the shape of that level's drift. A late reading whose changes are within the few mdB of jitter that the time step leaves takes the mean of its last readings. A level that does not settle within 40 ns leaves the run without a figure, and its log names the level and the supply end. Two of its rules rest on what was seen at the nine corners of the starting point, and were compared with a level held for 60 ns at one point only (tt, 20.35 GHz, supply end, level -20 dBm, where the bench read -1.053 dB against -1.049 dB settled). One is that the drift has the same shape at every level. The other is that a new level whose gain is still rising while it is short of -0.9 dB will not reach -1 dB, so it is passed.

Figures at the starting point
-----------------------------

The table gives every figure of the starting point at the nine corners, from ``sieve-sizer check blocks/lna20/lna20.toml --point blocks/lna20/start.toml --jobs 6`` at commit f7fd26d on the schematic. ``signoff run signoff/lna20.toml`` at the same commit, when the committed netlist was still rendered at the starting point, read the same worst values. mu_min is 1.000 at every corner (see below). The vce row was also run at the eight other combinations of supply and temperature at each corner, and its greatest value is 1.354 V at hw_rb_cw, 2.625 V and -40 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain min (dB)
     - Gain max (dB)
     - S11 (dB)
     - S22 (dB)
     - NF (dB)
     - IP1dB (dBm)
     - Idd (mA)
     - VCE (V)
   * - tt
     - 22.40
     - 23.24
     - -22.63
     - -13.46
     - 2.366
     - -21.51
     - 12.29
     - 1.281
   * - slow_hot
     - 17.62
     - 18.71
     - -13.92
     - -13.04
     - 3.496
     - -20.76
     - 11.28
     - 1.295
   * - fast_cold
     - 25.42
     - 28.04
     - -17.56
     - -9.468
     - 1.497
     - -22.95
     - 12.12
     - 1.318
   * - hw_rw_cb
     - 19.71
     - 20.46
     - -19.26
     - -12.08
     - 2.693
     - -23.19
     - 10.91
     - 1.295
   * - hw_rb_cw
     - 20.83
     - 21.74
     - -15.92
     - -13.75
     - 2.746
     - -21.56
     - 13.24
     - 1.302
   * - hw_rb_cb
     - 21.49
     - 22.46
     - -20.34
     - -10.49
     - 2.573
     - -23.48
     - 13.24
     - 1.302
   * - hb_rw_cw
     - 23.11
     - 23.87
     - -24.61
     - -11.49
     - 2.21
     - -18.14
     - 11.33
     - 1.261
   * - hb_rw_cb
     - 23.17
     - 24.78
     - -20.26
     - -12.16
     - 2.066
     - -20.68
     - 11.33
     - 1.261
   * - hb_rb_cw
     - 24.83
     - 25.75
     - -25.67
     - -11.84
     - 2.088
     - -19.81
     - 13.8
     - 1.263

The starting point misses three binding rows. The least gain is 17.6 dB at slow_hot and 19.7 dB at hw_rw_cb against 20 dB, S22 is -9.47 dB at fast_cold against -10 dB, and the input compression point is -23.5 dBm at hw_rb_cb against -20 dBm. It meets the noise figure, S11, mu and vce rows. The supply current of 10.9 to 13.8 mA is twice the 6 mA stretch goal. The gain still spans 10.4 dB between slow_hot and fast_cold, which the PTAT reference does not remove because it comes from the current gain and transit time of the device corners and from temperature.

mu is smallest at the low end of the sp sweep, where the series MIM at the input leaves the port nearly lossless. At tt, mu - 1 is 9.4e-8 at 10 MHz and grows tenfold per decade to 0.097 at 10 GHz, so the row holds with a margin that only the input's loss sets.

The same run took 433.7 s of CPU on 6 workers. By sieve stage, it was 1.92 s for the bias stage (27 op runs), 0.17 s for the match stage (1 sp run), 8.00 s for the corners stage (99 runs) and 423.4 s for the compression stage (9 p1db runs of 26.6 to 65.7 s each, the longest at fast_cold). The mismatch stage is not run by ``check``. On 2 cores, ``signoff run signoff/lna20.toml`` took 265 s.

Sizing
------

The sized point ``blocks/lna20/sized.toml`` is written by ``make size``, which runs the sizing recipe of ``blocks/lna20/lna20.toml`` from ``blocks/lna20/start.toml`` at seed 1. No other point or script lies between the two files. The point was sized at commit 9fa5697, before the first stage had its own supply node (xrs1 and xcs1, fixed values of the template) and before the benches ran the inner supply leads. Its header and the table below give that run's figures. ``make size JOBS=4`` at commit f468eb7, on the present template and benches, met every binding row with the sizing margins at another point, at candidate 140 after 15159 ngspice runs, with a greatest supply current of 20.39 mA. That point is not committed, because the layout, the extraction and every other figure of this sheet are the committed point's. The figures of the committed netlist are those of Figures before and after extraction.

The subsections after Sized by the recipe record how the template came about, and an earlier sized point that the drivers did not reach by themselves. The drivers first ran on the earlier template, whose second stage was damped by a resistor in series with L5, and no point met the compression row. The template was then changed where a transient showed the compression to come from. A point of the new template was then found by a scratch search, and the nsga2 driver sized from it. That point is superseded, and it and the scratch search's point can be read at commit 9fa5697.

Sized by the recipe
~~~~~~~~~~~~~~~~~~~

``sieve-sizer size blocks/lna20/lna20.toml --driver recipe --seed 1 --start blocks/lna20/start.toml --jobs 6`` (``make size`` with ``JOBS=6``) at commit 9fa5697 ran 296 candidates and 32007 ngspice runs. The recipe's first step, the feasibility phase to the corners stage, ran 295 candidates and 31860 runs. Its first candidates to meet every binding row with the sizing margins were candidate 35 for the bias stage (3780 runs), 41 for the match stage (4428), 47 for the estimate (5076) and 290 for the corners stage (31320). The second step ran the best of them through the whole sieve. That one candidate met the compression stage (296 candidates, 31977 runs), and its 30 mismatch samples held. The sized point's own header gives the worst value of each row with the sizing margins:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit with the sizing margin
     - Worst value
     - Condition
   * - vce
     - at most 1.37 V
     - 1.359 V
     - hb_rw_cw, 2.625 V, 85 C
   * - gain
     - at least 20.5 dB
     - 20.70 dB
     - slow_hot
   * - s11
     - at most -11 dB
     - -11.09 dB
     - fast_cold
   * - s22
     - at most -11 dB
     - -11.20 dB
     - fast_cold
   * - mu
     - at least 1
     - 1.000
     - fast_cold
   * - ip1db_estimate (the sizer's own row)
     - at least -19 dBm
     - -18.83 dBm
     - hw_rw_cb
   * - nf
     - at most 3.7 dB
     - 3.656 dB
     - slow_hot
   * - ip1db
     - at least -19 dBm
     - -18.75 dBm
     - hw_rw_cb
   * - gain_mc
     - at least 20.5 dB
     - 22.68 dB
     - tt, sample 10

Every row holds with its margin, and S11, S22, nf and vce hold by 0.1 dB, 0.2 dB, 0.04 dB and 11 mV more than the margin. The feasibility phase stops at the first candidate that meets the whole sieve, so it has not raised the least margin further. Against the earlier nsga2 point, the second stage has two devices in parallel where that point had three (q3_m 2), and the greatest supply current is 16.97 mA (the objective row's worst value in the header) against 21.68 mA.

Before the RF benches fed each end from its own supply source (sizer reference, Failed runs), the same command at commit 5624f8f ended after 307 candidates without a point of the corners stage, its best point 0.53 dB short of the margined gain at slow_hot. Some of the phase's probes there read the gain of an end that ngspice had settled in a second, collapsed operating point, and took it as a slope.

Earlier template
~~~~~~~~~~~~~~~~

The runs below were made at commits 7670b68 to 00135d2, whose sieve and drivers are the same. The point files they name were removed with the template change and can be read at commit 1039d03.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``sieve-sizer size blocks/lna20/lna20.toml --driver tpe --budget 600 --seed 1 --last corners --start blocks/lna20/start.toml``
     - 600 candidates and 16584 ngspice runs. 206 candidates left at stage 1 (vce), 393 at stage 2 (the tt match) and 1 (the start point) at stage 3. None scored better than the start point.
   * - ``perf/sizing.py --seeds 5 --budget 64 --jobs 6``
     - For both tpe and random search at every seed, no candidate met every binding row of stages 1 to 3 within 64 candidates. Stage 1 cost 2.11 s of CPU a candidate, stage 2 0.25 to 0.31 s and stage 3 7.39 s.
   * - ``sieve-sizer size blocks/lna20/lna20.toml --driver polish --budget 150 --seed 1 --last corners --start blocks/lna20/retuned.toml -o blocks/lna20/stage3.toml``
     - 150 candidates and 12006 runs. The result meets every binding row of stages 1 to 3 with the sizing margins, at a supply current of 12.1 mA.

The driver search over all 37 variables failed mostly at the first two stages, because a random point of the whole range rarely meets the vce row and the match at once. The points were therefore moved along measured sensitivities, polished, and stepped through small grids at the p1db bench's worst corners by scripts that were not kept. The best of them, ``explored.toml`` at commit 1039d03, met every binding row but ip1db, which was -23.47 dBm at fast_cold and -19.4 to -21.9 dBm at the other corners, with the gain spread from 20.7 dB (slow_hot) to 29.9 dB (fast_cold).

Where the second stage compressed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A transient of that point at fast_cold, behind the supply lead, with -40 and -22 dBm of available input at 20.35 GHz read the fundamental at each node after 6 ns (a scratch deck, not kept). Against the 18 dB step of input, the base of xq1 and the base of xq3 moved within 0.2 dB of linear, while rfout lost 1.5 dB. The first stage and the bias feeds were therefore not the limit. Under drive the supply current rose from 14.8 to 25.7 mA, as the second stage left class A, and the 20 ohm damping resistor in series with L5 dropped the collector of xq4 by 0.20 V. At the trough the collector swung down to 1.54 V while the emitter of xq4 reached 0.97 V, so xq4 neared saturation at the trough.

The damping resistor was moved across L5 (xrd2), which drops no DC voltage. With the same loss at 20.35 GHz, the compression of that point at -20 dBm fell from 2.80 to 1.08 dB at fast_cold in the same transient. With no series drop, xq4 then had 1.39 V across it at 2.625 V and -40 C, so the second stage was given its own supply node vc2, dropped from vcc by xrs2 and bypassed by xcs2. The drop of about 60 mV took the VCE of xq4 to 1.32 V. With xrs2 and xcs2 in place, the compression of the searched point at -19 dBm fell from 0.94 to 0.57 dB at fast_cold, the worse of the two supply ends, in the same transient. The bias cell's branch resistors were cut from 1.2 and 2.4 kohm to 1.0 and 2.0 kohm, because xqg had reached 1.39 V at 2.625 V and 85 C.

Earlier search and sizing
~~~~~~~~~~~~~~~~~~~~~~~~~

``blocks/lna20/explored.toml`` (removed after commit 9fa5697) was found by a Nelder-Mead search over 15 variables of the new template (scratch script, not kept). Each step ran the op, sp and noise benches at every corner and vce condition, and a 6 ns transient at -19 dBm at every corner and both supply ends, and was penalised for each row short of its sizing margin and for more than 0.8 dB of compression. At the earlier template's point, the transient read 0.84 dB of compression at fast_cold at -23.5 dBm, where the p1db bench puts 1 dB. ``sieve-sizer check`` of that point at commit 8233ea2 gave an ip1db of -18.09 dBm at fast_cold and -16.75 to -17.82 dBm at the other corners.

``make size DRIVER=nsga2 BUDGET=64 SEED=1 AROUND=0.05 POINT=blocks/lna20/explored.toml`` at commit 77851f3 then ran 64 candidates and 5586 ngspice runs through the whole sieve, the first population drawn within 5% of each range of the explored point. It wrote the earlier sized point (``blocks/lna20/sized.toml`` up to commit 9fa5697), the feasible candidate of least supply current, whose 30 mismatch samples at tt held. ``sieve-sizer check blocks/lna20/lna20.toml --point blocks/lna20/sized.toml --jobs 8`` at commit 332b13e gives the figures below. vce is greatest at hw_rb_cw, 2.625 V and -40 C, with 1.360 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain min (dB)
     - Gain max (dB)
     - S11 (dB)
     - S22 (dB)
     - NF (dB)
     - IP1dB (dBm)
     - IDD (mA)
   * - tt
     - 24.42
     - 25.07
     - -24.01
     - -14.96
     - 2.383
     - -17.21
     - 19.13
   * - slow_hot
     - 20.89
     - 21.89
     - -16.27
     - -11.50
     - 3.323
     - -17.37
     - 16.70
   * - fast_cold
     - 26.84
     - 27.33
     - -15.48
     - -12.51
     - 1.613
     - -18.21
     - 19.27
   * - hw_rw_cb
     - 22.66
     - 23.27
     - -21.35
     - -15.08
     - 2.683
     - -18.09
     - 16.78
   * - hw_rb_cw
     - 22.93
     - 23.89
     - -18.62
     - -13.68
     - 2.729
     - -17.15
     - 20.33
   * - hw_rb_cb
     - 23.30
     - 23.91
     - -23.39
     - -13.73
     - 2.659
     - -17.55
     - 20.33
   * - hb_rw_cw
     - 25.36
     - 26.01
     - -22.01
     - -11.60
     - 2.164
     - -16.97
     - 17.75
   * - hb_rw_cb
     - 25.49
     - 26.00
     - -16.65
     - -14.32
     - 2.111
     - -17.19
     - 17.75
   * - hb_rb_cw
     - 25.89
     - 26.55
     - -22.49
     - -13.77
     - 2.134
     - -16.97
     - 21.70

The gain now spreads from 20.89 dB (slow_hot) to 27.33 dB (fast_cold), 6.4 dB against 9.2 dB before. The second stage has stronger feedback (rfb_ohm 1780 against 2930) and more degeneration (l3_ph 69 against 50), and the first stage's load spiral is smaller (l4_ph 525 against 611). mu is 1.000 at every corner (see below). The least gain of the 30 mismatch samples at tt is 23.08 dB (seed 10), and ``make mc`` with 300 samples at commit 7b16719 found the same least gain, with the supply current's sigma over mean at 0.114. The supply current of 16.7 to 21.7 mA is more than three times the 6 mA stretch goal, and its spread over the mismatch samples (sigma over mean 0.14 in ``signoff run``) is nearly three times the 0.05 of its stretch row. Its cause was not traced, and every mirror copies the one-emitter reference xqr.

The check took 385 s of CPU, 371 s of it in the nine p1db runs (25.6 to 66.4 s each, the longest at hb_rw_cw, above the 60 s budget of a corner).

The spiral model was then refitted on the wider solver comparison (Spirals test cell, Field solver), which moves the inner diameters of the sized point's spirals (L1 from 205.28 to 186.34 um) and every figure above. ``signoff run signoff/lna20.toml`` at commit 2db706e, on the netlist rendered with the refitted model, reads the worst values below. Every binding row still holds on the schematic, but the least gain is under its 0.5 dB sizing margin, and the point has not been sized again on the refitted model.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst value
     - Corner
   * - gain
     - 20.41 dB
     - slow_hot
   * - nf
     - 3.50 dB
     - slow_hot
   * - ip1db
     - -18.16 dBm
     - fast_cold
   * - s11
     - -14.69 dB
     - fast_cold
   * - s22
     - -11.91 dB
     - slow_hot
   * - mu
     - 1.000
     - fast_cold
   * - vce
     - 1.361 V
     - hw_rb_cw, 2.625 V, -40 C
   * - gain_mc
     - 22.62 dB
     - tt, sample 10
   * - idd (stretch)
     - 21.68 mA
     - hb_rb_cw

Front
~~~~~

With ``--driver nsga2`` the sizing run writes the feasible candidates that no other candidate betters in both noise figure and supply current to ``blocks/lna20/sized.front.csv``, and ``make front`` draws them to ``doc/lna20_front.svg``. The recipe writes no front, so the front of the earlier nsga2 point was removed with that point (it can be read at commit 9fa5697). Within 5% of the explored point it held four candidates, from 3.323 dB at 21.70 mA to 3.301 dB at 22.02 mA.

Hand estimate
~~~~~~~~~~~~~

``python -m sieve_sizer.hand blocks/lna20/lna20.toml --point blocks/lna20/sized.toml`` at commit 1184aba gives 25.71 dB of gain and 2.27 dB of noise figure at 20.35 GHz and tt. ``sieve-sizer check blocks/lna20/lna20.toml --point blocks/lna20/sized.toml --bench sp --bench noise`` at the same commit reads 24.04 to 24.46 dB over the band and 2.71 dB at tt, so the power gain is 1.33 to 1.47 times the simulated one and the excess noise factor 0.79 times, both within the factor of 2 that tests/test_hand.py holds.

Layout and extraction
---------------------

``make lna20-pex`` draws ``lna20_core`` and ``lna20`` from the committed netlist (see the README), runs Magic's extraction of ``lna20_core`` with wire resistance through ``signoff extract``, and has ``layout/compose.py`` write ``build/pex/lna20.spice``. That netlist holds the core's extraction flat, its inner nets named as a flat extraction names them (``xcore_c1``), and the six ``inductor2`` instances of the schematic, each with the partial inductance of the straps to its ports. ``signoff/lna20.toml`` names it as the extracted netlist of ``lna20``. Every npn13G2 has a ptap1 substrate tie beside it. At commit f5f1f55 the extraction holds 2130 fF of wiring and 401 wire resistors in the core, and signoff's drc, lvs (39 devices and 4 ports in ``lna20``, 33 devices and 13 ports in ``lna20_core``) and pex checks pass. signoff's drc does not report every fault of the space beside wide metal: it passed two Metal2 lines, both wider than 0.39 um, that stood 0.22 um apart over several um, which Mn.e forbids. ``tests/test_lna20_layout.py`` therefore checks the space beside wide metal (M1.e, M1.f, Mn.e and Mn.f on Metal2 to Metal5, and TM2.bR outside the inductor marker, as the kit's deck takes it), with the kit's rule values, on ``lna20`` and ``lna20_core``, and the two Metal2 stubs of each rppd stand 0.24 um apart.

Straps
~~~~~~

Magic gives the wires resistance and capacitance but no inductance. The layout generator therefore writes each spiral port's strap to ``build/gds/lna20_straps.txt`` as straight pieces with their layer, length and width, and the composer adds the partial self-inductance of each piece as a rectangular bar of the layer's thickness (TopMetal2 3 um, Metal2 and Metal3 0.49 um). A signal strap is the TopMetal2 drop from the IND edge to the middle of its net's Metal3 track, the track out to the net's farthest terminal, and that terminal's Metal2 stub, which bounds the wire between the spiral and any device of the net. A ground return ends at the gnd track, which is taken as the block's ground. Mutual inductance between pieces is left out. The model adds ``strap_la`` and ``strap_lb`` to the external inductance of its series branch, so the spiral's shunt capacitances sit at its ports, and a schematic, whose straps are zero, is exactly the circuit it was before. ``tests/test_compose.py`` holds the bar formula to Rosa's formula worked by hand for a 50 by 10 um TopMetal2 strap (25.98 pH) and a 100 by 4 um Metal3 track (86.13 pH) within 1%.

.. list-table::
   :header-rows: 1

   * - Spiral
     - la net
     - la strap (pH)
     - lb net
     - lb strap (pH)
   * - xl1 (L1)
     - in
     - 44.4
     - b1
     - 253.2
   * - xl2 (L2)
     - e1
     - 59.1
     - gnd
     - 8.6
   * - xl3 (L3)
     - e3
     - 66.4
     - gnd
     - 8.4
   * - xl4 (L4)
     - ld1
     - 43.8
     - c2
     - 70.1
   * - xl5 (L5)
     - vc2
     - 107.2
     - c4
     - 167.8
   * - xl6 (L6)
     - o1
     - 115.3
     - gnd
     - 9.1

The values are those of ``build/pex/lna20.spice`` at commit f5f1f55. The longest straps are the Metal3 tracks of b1 (202 um from L1 to the far end of the input stage), c4 (131 um) and o1 (80 um), because the devices stand in one row below the channel and a device sits under the spiral leads of only some of its nets.

Figures before and after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make datasheet`` writes the table below (``doc/lna20_corners.rst``) from ``signoff sim`` of the op, sp, noise and p1db benches with their mismatch samples, once on the schematic (``--schematic``) and once on the composed extraction, through ``perf/corner_table.py``. ``signoff run signoff/lna20.toml`` at commit da84c3b read the same worst values after extraction.

.. include:: lna20_corners.rst

On the schematic every row holds at every corner and every supply end of the benches. After extraction lna20 meets the ip1db, mu and vce rows and misses gain, nf, s11, s22 and gain_mc at every corner. The worst values are a least gain of 9.29 dB, a noise figure of 7.84 dB, S11 of -6.02 dB (all at slow_hot) and S22 of -5.11 dB (hw_rw_cb), and the least gain of the 30 mismatch samples is 11.16 dB (sample 1). The point was sized on the schematic alone. The supply current falls by 1.18 to 1.83 mA, and the compression point rises with the lower gain. The bounding box is 466498 um2. Against the earlier sized point (commit f5f1f55: least gain 5.13 dB, noise figure 8.39 dB, S11 -4.62 dB and S22 -4.77 dB after extraction), all four are better after extraction.

Both the wiring and the straps detune the stages. A comparison on copies of the extracted netlist at tt, with the core's wire resistors shorted, its wiring capacitors removed or the straps set to zero, showed each of the three to cost gain and match by itself, and the three together to cost the most. It was a scratch comparison that no committed command makes, so its figures are not given here.

The wiring of the cascode nodes is long, because the layout generator places each device under the spiral leads of its nets: at commit f5f1f55 the track of c1 from xq1 to xq2 spanned 284 um and that of c3 from xq3 to xq4 452 um, and the extraction gave these two nets 92 and 184 fF of wiring capacitance. Those spans were not measured again at the recipe's point.

Planted faults after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make lna20`` renders, draws and extracts each fault's design, and its entry in ``signoff/lna20.toml`` names the row after extraction. Each patch changes the layout with the netlist, because the layout generator draws from the rendered netlist: le_half draws L2 at 54 pH, half of the sized point's 108 pH, q1_one_emitter draws xq1 with Nx = 9, and cascode_base_grounded takes the base stub of xq2 to the gnd track. On a clean copy of commit f5f1f55 (the earlier sized point) with each patch applied, ``make lna20`` and ``signoff run signoff/lna20.toml --only drc,lvs,pex`` passed DRC, LVS (39 devices and 4 ports in ``lna20``) and pex for all three; that was not repeated at the recipe's point. None of the three is caught after extraction (``signoff run signoff/lna20.toml`` at commit da84c3b), because the row that each names (s11 for le_half, gain for the other two) already fails without the fault, and signoff reports that such a fault can catch nothing. They stay listed in ``signoff/pending``, with the sp bench's figures under each fault on the schematic at tt.

Budget
~~~~~~

The plan gives the p1db bench 60 s of CPU per corner on the extracted netlist, to be restated from the first measurement. On the first extracted netlist it took 193.4 to 255.0 s per corner (2006 s for the nine), over the 60 s at every corner. The decks of the ``signoff run`` above were run again three at a time under ``/usr/bin/time`` at commit f5f1f55 and printed the same figures. The longest are hw_rb_cb (255.0 s) and hw_rw_cb (251.9 s), and the shortest hb_rw_cb (193.4 s). On the schematic the same bench takes 25.6 to 66.4 s (see Sizing). The extracted netlist holds 415 wire resistors and 475 wiring capacitors besides the 45 devices of the schematic, and every time step of the transients solves them all.

The whole ``signoff run`` took 13 min 55 s on 3 cores and 2367 s of CPU, and the schematic's ``signoff sim`` took 3 min 17 s and 526 s of CPU.

``make test`` at commit 0335267 took 1618 s (27 min) of wall time on 2 cores of this machine while other work shared it, of which pytest took 419 s and lna20's spec and faults checks 966 and 120 s. ``.ci/run`` on a clean clone of commit 032ce17 with an empty HOME took 1802 s (30 min) on 2 cores, ``make setup`` from PyPI included, against the plan's CI budget of 60 minutes on 2 cores. With the inner supply leads of the benches, ``.ci/run`` on a clean clone of commit f468eb7 with an empty HOME took 1769 s (29 min) on 2 cores held by taskset, while a ``make size`` run used four others, of which pytest took 400 s and lna20's spec and faults checks 1123 and 97 s.

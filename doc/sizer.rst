Sizer reference
===============

The sizer renders a block's netlist template at a point of its design space, runs the block's benches with batch ngspice at every corner of its limits file, and holds each figure against its row. The block is described by a specification file, and a point by a point file. Both are TOML. The corners and rows are read from the block's signoff limits file, so every limit is written once, and the benches are the same decks that signoff runs.

Specification file
------------------

A specification file contains the tables below. Every table and key is known to the sizer, and a file that names anything else is refused.

.. list-table::
   :header-rows: 1

   * - Table
     - Content
   * - ``[block]``
     - the block, its template, its kit devices and its limits file
   * - ``[[variable]]``
     - one sized quantity
   * - ``[[derived]]``
     - a quantity computed from variables, either a spiral or an expression
   * - ``[[bench]]``
     - one ngspice deck
   * - ``[[stage]]``
     - one stage of the sieve
   * - ``[objective]``
     - the rows that are minimized or maximized once every binding row is met
   * - ``[margins]``
     - the sizing margin of a row, in the row's unit
   * - ``[[estimate]]``
     - a row of the sizer's own, which a stage can decide ahead of a row of the limits file
   * - ``[least_margin]``
     - the figure that the feasibility phase reads for a row in place of the row's own
   * - ``[[recipe]]``
     - one step of the sizing recipe

Paths of the template are relative to the specification file's folder. The limits file, libraries and decks are relative to the project root, which is the nearest folder above the specification file that holds ``pyproject.toml``.

Block
~~~~~

.. list-table::
   :header-rows: 1

   * - Key
     - Required
     - Meaning
   * - ``name``
     - yes
     - the block's subcircuit, which must be one of ``cells``
   * - ``ports``
     - yes
     - the block's ports in order, which must equal those of its rendered subcircuit
   * - ``template``
     - yes
     - the jinja2 template of the schematic netlist
   * - ``cells``
     - yes
     - the subcircuits that the rendered netlist must define
   * - ``devices``
     - yes
     - the kit's model families that the block uses: ``hbt``, ``res``, ``cap`` and ``mos``
   * - ``libraries``
     - no
     - model files included after the corner's libraries, such as ``models/spiral.lib``
   * - ``batch``
     - yes
     - candidates per batch, which also sets the default number of workers
   * - ``limits``
     - yes
     - the signoff limits file

The corner libraries cornerHBT, cornerRES and cornerCAP are loaded only for the families that are listed. cornerMOSlv and the kit's MOS models (psp103, psp103_nqs and mosvar) are loaded only when ``mos`` is listed, because parsing them costs about 0.15 s of every run.

Variables
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Key
     - Required
     - Meaning
   * - ``name``
     - yes
     - the name used in the template and in point files
   * - ``low``, ``high``
     - yes
     - the range, where ``low`` must not be above ``high``
   * - ``grid``
     - yes
     - the step to which a value is snapped, above zero
   * - ``scale``
     - no
     - ``linear`` (default) or ``log``, for the drivers
   * - ``start``
     - no
     - a starting value inside the range
   * - ``unit``
     - no
     - text for tables

A value is snapped to the nearest multiple of its grid that lies in the range. A value outside the range is refused and never clipped.

Derived quantities
~~~~~~~~~~~~~~~~~~

A spiral (``kind = "spiral"``) gives ``inductance`` in pH and ``width`` in um, each as the name of a variable or as a number, ``spacing`` in um and ``turns`` from 1 to 3. Its inner diameter is solved from the spiral model on the generator's drawing grid (Spirals test cell, Spiral geometry), and a width grid or spacing that is not a multiple of that grid is refused.

An expression (``kind = "expression"``) gives ``value``, an arithmetic expression of numbers, variables and earlier expressions. It may use ``+``, ``-``, ``*``, ``/``, ``**``, parentheses, ``min`` and ``max``, and nothing else. The expression is read as a syntax tree and evaluated by the sizer, so no code is run.

Benches and stages
~~~~~~~~~~~~~~~~~~

A bench has a ``name`` and a ``deck``. A figure ``NAME`` printed by bench ``BENCH`` is the figure ``BENCH.NAME`` of the limits file.

.. list-table::
   :header-rows: 1

   * - Stage key
     - Required
     - Meaning
   * - ``name``
     - yes
     - the stage's name
   * - ``benches``
     - yes
     - the benches that the stage runs
   * - ``corners``
     - yes
     - corner names of the limits file, or ``"all"``
   * - ``rows``
     - yes
     - the rows that the stage decides, each printed by one of its benches
   * - ``conditions``
     - no
     - ``true`` also runs every combination of the ``at`` values of those rows at each listed corner
   * - ``samples``
     - no
     - mismatch samples of the stage

``[objective]`` takes ``minimize`` or ``maximize`` (one row) and ``front`` (a list of rows). ``[margins]`` maps row names to margins of zero or more. A margin never changes a limit.

Estimates
~~~~~~~~~

An ``[[estimate]]`` is a row of the sizer's own. It takes ``name``, ``figure``, ``min`` or ``max`` or both, ``unit`` and ``about`` as a row of the limits file does, and ``ahead_of``, the row of the limits file that it estimates. Its name must differ from every row of the limits file, and its figure must be printed by a listed bench. A stage may decide an estimate, so that a cheap bench stops a candidate before an expensive one runs. An estimate never stands in for its row, which only the row's own bench decides, and ``check`` judges only the rows of the limits file. An estimate may carry a sizing margin like any row.

lna20 has one estimate, ``ip1db_estimate``, decided by the stage ``estimate`` at all nine corners, after the match stage and ahead of the corners and the p1db bench. benches/comp.sp reads the gain compression c in dB at -19 dBm of available input at 20.35 GHz after 4 ns of drive at both supply ends, against the small-signal gain of an AC run at the same frequency, and prints the worse end as ``compression_db``. Below the 1 dB point the compression in dB grows in proportion to the input power (the cube term of a weak nonlinearity), so the input 1 dB point is estimated as -19 - 10 log10(c) dBm and printed as ``ip1db_estimate_dbm``. A point whose gain rises under drive (c not above zero) gets no estimate, so its run fails. The estimate is held to the ip1db row's limit with the row's own sizing margin (-20 and 1 dB). It runs one short transient per corner, where the p1db bench runs a staircase at each of three frequencies.

An earlier form of the stage held the compression itself under 0.8 dB, a bound taken from a scratch search. Because the compression grows with the input power, 0.8 dB at -19 dBm stands for an input 1 dB point of about -18.0 dBm, 1 dB above the margined row. It rejected the earlier nsga2 point of the lna20 datasheet (Sizing), whose least ip1db is -18.09 dBm, at hw_rw_cb (0.87 dB), and the feasibility phase could not reach it. The estimate in dBm carries the row's own limit and margin instead of a number of its own.

Its agreement with the p1db bench was measured at the nine corners of the earlier nsga2 point of the lna20 datasheet (``blocks/lna20/sized.toml`` up to commit 9fa5697). The compression and ip1db are from ``sieve-sizer check blocks/lna20/lna20.toml --point blocks/lna20/sized.toml --bench p1db --bench comp --jobs 8`` at commit 817f6e2, and the estimate from ``--bench comp`` of the same point on the work tree that became commit ead7127, whose comp bench differs only in printing the estimate. The estimate lies within 0.5 dB of ip1db at every corner. It is below ip1db at seven corners and above it at fast_cold (0.20 dB) and hb_rb_cw (0.41 dB), The least estimate is -18.31 dBm at hw_rw_cb and the least ip1db -18.16 dBm at fast_cold, so the two do not name the same worst corner, and only the p1db bench decides the row. At the recipe's sized point (its header in ``blocks/lna20/sized.toml``, commit 9fa5697) the least estimate is -18.83 dBm and the least ip1db -18.75 dBm, both at hw_rw_cb.

.. list-table::
   :header-rows: 1

   * - Corner
     - Compression at -19 dBm (dB)
     - Estimate (dBm)
     - ip1db, p1db bench (dBm)
     - Estimate less ip1db (dB)
   * - tt
     - 0.705
     - -17.48
     - -17.22
     - -0.26
   * - slow_hot
     - 0.752
     - -17.76
     - -17.27
     - -0.49
   * - fast_cold
     - 0.787
     - -17.96
     - -18.16
     - +0.20
   * - hw_rw_cb
     - 0.853
     - -18.31
     - -18.04
     - -0.27
   * - hw_rb_cw
     - 0.713
     - -17.53
     - -17.08
     - -0.45
   * - hw_rb_cb
     - 0.712
     - -17.52
     - -17.48
     - -0.04
   * - hb_rw_cw
     - 0.667
     - -17.24
     - -16.82
     - -0.42
   * - hb_rw_cb
     - 0.666
     - -17.23
     - -17.17
     - -0.06
   * - hb_rb_cw
     - 0.578
     - -16.62
     - -17.03
     - +0.41

The estimate stands ahead of the corners stage because the feasibility phase meets the stages in the sieve's order. With the estimate after the corners, the phase met gain, S22 and vce at every corner by lowering the output stage's current, and then stood at the edge of those rows with the estimate several dB short, where each batch of trials gained only hundredths of a dB.

Least margin
~~~~~~~~~~~~

``[least_margin]`` maps a row to a figure ``BENCH.NAME`` of a listed bench, or to a list of such figures, which the feasibility phase reads for that row in place of the row's own figure. Each figure of a list is a margin of its own at every condition, so a row whose own figure is the greatest over several devices gives one margin for each device, each with a slope that does not break where the greatest changes device. A run of that bench must then print every figure named, or it fails. An empty list, a figure named twice, and a figure that is not ``BENCH.NAME`` of a listed bench are refused with the file and key. lna20 reads mu from ``sp.mu_min_rf``, the least mu from 1 to 110 GHz, which the sp bench prints beside ``mu_min``. Below 1 GHz mu is 1/|S22| behind the output's series MIM and within about 1e-8 of 1 at 10 MHz for any sizing, so it has no slope that a search could follow. The mu row itself is judged on the whole sweep. lna20 reads vce from the seven devices' own collector-emitter voltages, which the op bench prints beside ``vce_max_v`` (``vce_q1_v`` to ``vce_qg_v``); the vce row itself is judged on ``vce_max_v``.

Recipe
~~~~~~

The recipe is the list of drivers that ``size --driver recipe`` runs in order, one ``[[recipe]]`` table each.

.. list-table::
   :header-rows: 1

   * - Key
     - Required
     - Meaning
   * - ``driver``
     - yes
     - ``feasible``, ``tpe``, ``nsga2`` or ``polish``
   * - ``budget``
     - yes
     - candidates of the step, an integer of 1 or more
   * - ``last``
     - no
     - the last stage of the step, by default that of the command
   * - ``through``
     - no
     - for ``feasible`` only, the last stage run on every candidate, by default the step's last
   * - ``until``
     - no
     - for ``feasible`` only, a stage; the step ends after the first batch that holds a candidate meeting every binding row up to it
   * - ``runs``
     - no
     - a bound on the step's ngspice runs, an integer of 1 or more

Each step starts from the best point of the step before, and the first from ``--start``. lna20's recipe has two steps of the feasibility phase. The first runs to the corners stage, with every stage up to it (bias, match, estimate and corners) run on every candidate, and ends at the first candidate that meets them all, after 300 candidates, or after the second restart of its trust radius. The second runs through the whole sieve from the first step's best point, with the stages up to the corners run on every candidate. It ends at once when that point meets the whole sieve, and otherwise after at most 43 candidates, a probe of each of the 39 variables and one batch of trials.

Limits file
~~~~~~~~~~~

The limits file must name the kit ``ihp-sg13g2``. Each ``[[corner]]`` gives ``name``, ``process`` (tt, ss, ff, sf or fs), ``hbt``, ``res`` and ``cap`` (``wcs`` or ``bcs``, typical when absent), ``vdd``, ``temp`` and ``params``. Each ``[[spec]]`` row gives ``name``, ``figure``, ``min`` or ``max`` or both, and may give ``unit``, ``stretch``, ``at``, ``samples``, ``statistic``, ``about``, ``cell``, ``corners`` and ``out_of_reach``. The sizer can set ``vdd`` and ``temp`` only, so an ``at`` table with any other key is refused.

Point file
----------

A point file holds one ``name = value`` line for every variable, and may hold comments. For example, blocks/lna20/start.toml is the starting point of lna20.

Errors
------

Every error in a specification, limits, point or template file is reported on one line that names the file, the line and the key, and the command then exits with status 2.

.. code-block:: text

   sieve-sizer: tests/cases/spec_tiny.toml:74: benches: unknown bench 'noise'

The line is found by searching the file for the key, so it is the line of the key's table when the key is missing. The errors are an unknown table or key, an unknown bench, corner, row or variable, a duplicate name, ``low`` above ``high`` or ``min`` above ``max``, a start or point value outside its range, a missing file, a kit other than ``ihp-sg13g2``, an undefined name in the template, and a device value out of the kit's range.

Template
--------

The template is rendered by jinja2 in strict mode, so an undefined name is an error. Its context holds every variable (snapped), every derived quantity and three functions.

.. list-table::
   :header-rows: 1

   * - Function
     - Result
     - Example
   * - ``rppd(ohms, w_um)``
     - an rppd of width ``w_um`` with the given resistance at tt and 27 C, l snapped to 5 nm and at least 0.5 um
     - ``w=1u l=11.52u``
   * - ``cmim(ff)``
     - a square cap_cmim of the given capacitance at cap_typ, side snapped to 5 nm, from 5 to 150 um
     - ``w=14.1u l=14.1u``
   * - ``spiral(x)``
     - the parameters of a derived spiral
     - ``w=14u s=2.1u d=71.5u nr_r=1``

The rppd length is ``(R - 70 / w) (w + 0.012) / 260`` in ohm and um. It uses 260 ohm per square, 35 ohm um at each end and a width widened by 12 nm, as measured on the kit's model with ngspice 45. The cmim side solves ``1.5 a^2 + 0.16 a = C`` (1.5 fF/um2 and 40 aF/um). A value out of range is an error that names the variable passed to the function.

The rendered netlist may contain only ``.subckt``, ``.ends``, ``.param`` and ``.end`` lines and subcircuit instances. Every instance must name a subcircuit of the kit, of one of the ``libraries`` (``inductor2`` is defined by ``models/spiral.lib``) or of the netlist itself. An ideal element (an R, C, L, V, I, E, G, F, H or B line, or any other element letter) is refused, as are ``.model``, ``.include`` and ``.lib``. Every cell must be defined, and the block's ports must equal ``ports``.

Runs
----

Each run is one bench at one condition. A condition is a corner, or a corner whose supply and temperature are set by an ``at`` combination (``fast_cold vdd=2.625 temp=85``). An ``at`` combination equal to the corner's own supply and temperature is the corner itself and is run once.

Each run has its own folder under build/runs/w<worker>/, which holds the following files.

.. list-table::
   :header-rows: 1

   * - File
     - Content
   * - ``.spiceinit``
     - ``set num_threads=1``, ``set ng_nomodcheck`` and the kit's compiled models
   * - ``home/``
     - an empty folder that is HOME for ngspice, so no user start-up file is read
   * - ``netlist.spice``
     - the rendered netlist
   * - ``run.sp``
     - the composed deck
   * - ``run.log``
     - the output of ``ngspice -b run.sp``, standard output and error together

The composed deck starts with a title line naming the bench, corner, libraries, supply and temperature. The corner's model sections, ``.temp``, ``.param vdd`` and the corner's ``params`` follow, then the libraries, the netlist and the bench deck less its title line and its own ``.include`` and ``.lib`` lines.

The deck also holds a control block with ``stop after 2000000``, placed ahead of the bench. ngspice then pauses any single analysis after two million time or frequency points, which ends a hung transient by a count and not by a clock, and the run fails. A bench that deletes all breakpoints (``delete all``) also deletes this bound.

Runs are spread over a pool of worker processes, one ngspice process each. A run's CPU time is the user and system time of its ngspice process.

Failed runs
-----------

A run fails, and gives no figures at all, in each of the cases below. A failed run is never read as a pass or as zero, so every row that needs its figures fails at that condition.

.. list-table::
   :header-rows: 1

   * - Failure
     - Recognized by
   * - crash
     - a signal, or a non-zero exit status with no other reason
   * - no convergence
     - ``Timestep too small``, ``singular matrix``, ``source stepping failed``, ``Transient op failed``, ``simulation(s) aborted``, ``iteration limit reached``, or a failed gmin stepping that no later stepping method completes
   * - ngspice error
     - a line starting ``Error``, a failed measurement, an unknown subcircuit, model or vector, an undefined parameter, or a model definition that cannot be found
   * - step limit reached
     - the bound of two million points
   * - missing figure
     - a figure of a row that the bench did not print
   * - not finite
     - a figure printed as nan or inf
   * - printed twice
     - a figure printed twice with different values
   * - garbled figure line
     - a line ``name = ...`` whose value is not a number, optionally followed by ngspice's ``at=`` or ``from=`` fields

An operating point found only by ngspice's transient operating point, after source stepping has failed, is not taken. ngspice 45 reports that fallback as finished successfully even for a singular circuit.

lna20's RF benches run the block at several supply ends. The comp bench runs it twice, fed directly and through the greatest supply impedance, and the p1db bench three times, with a 20 pH lead as its third end, each end from its own supply source. The sp and noise benches run one instance at seven ends in turn by altering the supply lead, with an operating point of its own ahead of each end's analyses. A bench prints no figure when an end draws more than three times the direct end's supply current, or the direct end more than three times that end's (and 1 uA more), so the run fails with a missing figure, and its log names both currents and, in sp and noise, the lead. At a nominal corner the two ends differ only by the 0.5 ohm of the supply impedance at DC, which moves the current by well under 1%. In a mismatch sample of the comp and p1db benches each end's devices draw their own mismatch (every end of sp and noise is the same instance), and a first bound of 5% failed 24 of the 30 samples of ``sieve-sizer mc`` at tt on the best point of a ``make size`` run at commit d004c88, where the logs read, for example, 16.54 mA direct and 14.55 mA behind the supply impedance at seed 1 (13.7% apart). A factor of three lets the two ends of a sample differ by several sigma of the supply current's mismatch and still catches a collapsed end. The guard came from a scratch probe of the feasibility phase's slopes around the best point of a ``make size`` run: while both ends were fed from one source, ngspice's gmin stepping put the end behind the supply impedance into a second solution at slow_hot, with its second stage collapsed and its supply current many times the direct end's, and the sp bench printed that end's gain as the least gain. Several probes a few percent apart read such a gain, so the phase took slopes of the gain row that no real move has. tests/test_benches.py holds the guard just inside and just outside its bound for each of the four benches, in both orders, with a test cell whose end behind the supply impedance draws less current through a resistor, or more through a source that draws more at a lower supply. For sp and noise the same cell's source also turns back beyond a few millivolts of drop, so that the 25 pH lead alone lies near the bound, in both orders.

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - Action
   * - ``sieve-sizer check SPEC --point POINT [--jobs N] [--bench NAME]``
     - simulate the point at every corner and condition and print the worst-case table, or with ``--bench`` (repeatable) run only those benches and judge only their rows
   * - ``sieve-sizer netlist SPEC --point POINT -o FILE``
     - write the rendered plain netlist
   * - ``sieve-sizer mc SPEC --point POINT [--samples N] [--jobs N]``
     - simulate mismatch samples of the rows that ask for them and print their worst values
   * - ``sieve-sizer size SPEC --driver tpe|nsga2|polish --budget N --seed S``
     - size the block and write the best candidate to ``sized.toml`` beside the specification

``check`` runs every bench at every corner, and the bench of every row with an ``at`` table at every combination of its supply and temperature values at each corner. The number of workers is ``--jobs``, by default the batch size or the number of cores, whichever is smaller. While runs are under way a progress line (``runs 37/108``) is written to standard error.

The worst-case table has one line for every row of the limits file.

.. list-table::
   :header-rows: 1

   * - Column
     - Content
   * - row
     - the row's name
   * - limit
     - its minimum or maximum and unit
   * - worst
     - the worst value over the row's conditions
   * - condition
     - the condition of the worst value
   * - margin
     - the distance to the limit in the row's unit, positive when met
   * - result
     - ``pass`` or ``FAIL`` with the reason, ``(stretch)`` for a stretch row, ``not run (mismatch rows: sieve-sizer mc)`` for a row with samples, and ``not built`` for a row of a cell's area or of a bench that the specification does not list

A table of the runs and CPU seconds of each bench follows, and one of each sieve stage of the specification file, counted over the runs that the stage would make (a mismatch stage is not run by ``check``). Then each bench has a table of its figures and the CPU seconds of its run at every condition at which it ran, so that a figure can be read at all nine corners. Failed runs are listed last with their reason and log.

``check`` exits with 0 when every binding row that was run passes and no run failed, with 1 otherwise, and with 2 on an error in its input files. A stretch row never decides the status.

``netlist`` writes the netlist that ``check`` simulates. Its first line says that it was generated by sieve-sizer from the template and the point.

``mc`` runs the bench of every row with ``samples`` once per seed, from 1 to ``--samples`` (30 by default, 300 with ``make mc``), at the row's own corners, or else at those of the sieve stage that decides it, or else at tt. Each run loads the kit's mismatch sections (for example ``hbt_typ_mismatch``) with ``.option seed`` set to its seed, so a seed draws the same sample on every machine. Without a statistic every sample must hold, and the least or greatest sample is reported with its seed. A row with a statistic (``mean``, ``sigma``, ``sigma/mean`` or ``3sigma``) takes it over each corner's samples, with the sample standard deviation. A missing or not finite sample, fewer than two samples, or samples that are all alike fail the row.

Sieve
-----

The sieve runs a batch of points through the stages of the specification file in order. Each stage runs its benches only on the points that met every binding row of the stages before it, and a run that an earlier stage made is not repeated. The rows are judged against limits moved inward by the sizing margins of ``[margins]``, which steer the search and never change a limit. A candidate's score is 0 when every binding row of every stage run is met. Otherwise it is the sum, over the binding rows of the stage it left at, of each shortfall s divided by the absolute value of its limit and saturated as s/(1+s), plus a penalty for every later stage of one more than the number of rows it decides. A failed run scores the sum of these penalties from its own stage on, the stage's ceiling. So a candidate that left later always scores less, and the score is always finite. Stretch rows are carried and never decide a stage. The objective is the worst value of the ``[objective]`` row over the conditions that the row is judged at, and it is compared only among points that score 0. The mismatch stage runs only on points that a driver marks as candidates for the result.

lna20 has no margin on mu, because mu tends to 1 at the low end of the sp bench's sweep behind the output's series MIM.

Sizing
------

``size`` runs candidates through the sieve in batches of the specification's batch size. Each stage is run only on the candidates that met every binding row of the stage before it, with the sizing margins. The last stage is set by ``--last`` (``corners`` stops lna20 after stage 3), and a mismatch stage is never run. A candidate's score is 0 when every binding row of the stages run is met, and its objective is the worst value of the ``[objective]`` row over the conditions run. Candidates are ordered by score, then by objective, so a candidate whose only miss is a stretch row ranks above every candidate that misses a binding row.

Every candidate is snapped to the grid of its variables, and a log-scale variable is searched on the logarithm of its value. The results do not depend on ``--jobs``, so a seed gives the same candidates on any number of workers.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``--driver``
     - ``tpe`` (default), ``nsga2``, ``polish``, ``feasible``, or ``recipe`` for the steps of ``[[recipe]]``
   * - ``--budget``
     - candidates to run, exactly for ``tpe`` and ``nsga2`` (``polish`` and ``feasible`` may stop earlier); refused with ``recipe``, whose steps give their own
   * - ``--seed``
     - seed of the driver, 1 by default
   * - ``--last``
     - last stage of the sieve, every stage but mismatch by default
   * - ``--runs``
     - bound on the ngspice runs of the command; a batch is not started when its candidates could pass it
   * - ``--jobs``
     - worker processes, as for ``check``
   * - ``--start``
     - a point file, the first candidate of ``tpe`` and ``nsga2`` and the start of ``polish``, ``feasible`` and the recipe
   * - ``--storage``
     - the Optuna storage URL of the ``tpe`` study
   * - ``--around``
     - for ``nsga2`` with ``--start``, the half width of the band around the start in which the first population is drawn, as a fraction of each variable's range (above 0, at most 0.5)
   * - ``-o``
     - the output file

The bound on runs counts every run that a candidate would make if it passed every stage up to ``--last`` (99 runs for lna20 to stage 3), so a batch of 8 is started only while 792 runs remain under the bound.

.. list-table::
   :header-rows: 1

   * - Driver
     - Search
   * - ``tpe``
     - Optuna's TPE sampler on one objective. A candidate that meets every binding row is given -exp(-asinh(x)) of its objective x, which is below zero and rises with x, and any other candidate its score, which is above zero. So a miss never ranks above a feasible candidate, whatever the unit of the objective row. The score is also set as the trial's constraint.
   * - ``nsga2``
     - pymoo's NSGA-II on the ``front`` rows of ``[objective]`` (noise figure and supply current for lna20), each the worst value over the conditions run, with the score as an inequality constraint, so that pymoo ranks every miss below every feasible candidate. The population is the batch size unless a multiple is given. The non-dominated front of the candidates that meet every binding row is kept.
   * - ``polish``
     - SciPy's Nelder-Mead on the unit cube of the variables from the start point, on the same scalar as ``tpe``. The first simplex has an edge of 2.5 to 5 % of each range, with signs and lengths drawn from the seed.
   * - ``feasible``
     - the feasibility phase: steps on the slopes of every row, measured in one batch, that raise the least margin, ranked in the sieve's order

The first population of ``nsga2`` is drawn uniformly over the unit cube of the variables, with the start point as its first member. With ``--around`` every other member is drawn within that fraction of each range from the start (on the logarithm for a log-scale variable) and clipped to the range. A random point of lna20's 37 variables almost never meets the binding rows of stages 1 to 3, so without a band the front of a short run is empty. The draw comes from the seed alone, so it does not depend on ``--jobs``.

Feasibility phase
~~~~~~~~~~~~~~~~~

A search over the whole box rarely meets the vce row and the match of lna20 at once, so sizing starts with ``feasible`` from a starting point. It moves a point that misses binding rows towards one that meets them all, and then raises the least margin of the point. Its candidates are ranked first by the sieve's score, so a candidate that reached a later stage always ranks above one that left earlier, whatever its margins. Among candidates that meet every binding row, the one with the greater least margin ranks first. The least margin is taken over the rows whose sizing margin is above zero, at every condition of the stages run, each margin divided by the absolute value of its limit as moved by the sizing margin. A row read through ``[least_margin]`` uses its stand-in figure there. A candidate that meets every binding row but whose least margin cannot be read ranks with a failed run of the first stage.

The phase works in the unit cube of the variables. It first runs the start. The slopes of every binding row at every condition are then measured in one batch, with a probe for each variable, stepped by 2% of its range or one grid step, whichever is larger, to a side drawn from the seed (the other side at the end of the range). Every probe runs the stages up to ``through`` whether it passes them or not, so the rows of a later stage are measured on a probe that leaves early, while its score stays the sieve's. A probe whose run fails gets the ceiling score of its stage and gives no slope. A linear program (SciPy's HiGHS) then finds the move within the trust radius that raises the least linearised margin of the rows with a sizing margin, less 0.01 for each unit moved on any axis, while every other row is held met, or raised with them while it is missed. The rows of the stages up to the one that the center left at are raised first, with ten times the weight, until their least margin reaches 0.02. The rows of the stages that the center passed keep a margin of 0.005, or the margin they have when it is less, because a move that misses one of them would rank below the center. Their linearised margin is taken to fall short by a quarter of each slope for every unit moved along its axis, so that a trial keeps back from the edge of a row that the center meets by a hair, where any error of the slopes would take it past. The moves at the whole radius, half of it and a quarter of it are run as one batch of trials. Each is computed twice, once with every axis whose grid step is longer than its reach held where it is, and once with every axis free to move by at least one grid step, which its probe measured. A step of an integer variable (an emitter count, q3_m) lies far outside the range where the slopes hold, so a batch whose every trial took one would miss a row that the center holds by a hair however small the radius, and the phase would stall at the edge of that row.

When the best trial ranks above the center, it becomes the center, the radius doubles up to 20% and the slopes take a secant update from the move. When no trial ranks above it, the radius shrinks fourfold. Slopes carried by updates that fail twice in a row are measured again, because a batch of three trials costs about a tenth of a batch of probes. The radius starts at 5%. When it falls under 0.2%, it starts again at 5% with the slopes measured again by probes on the other side of each axis, at most twice, because the slopes of a kink (a band edge, or a worst corner that changes) differ from one side to the other. The phase ends when its budget or bound on runs is spent, or when the radius falls under 0.2% after the second restart. A batch of probes is started only when every probe fits in the budget. The best candidate in the phase's order is its result, and the next step of a recipe starts from it. The trajectory depends on the seed only, not on ``--jobs``.

Recipe runs
~~~~~~~~~~~

``size --driver recipe`` runs the steps of ``[[recipe]]`` in order and counts the candidates and runs of all of them. The progress line and the bound on runs cover the whole recipe. A step's last stage never passes the command's ``--last``. When the steps are done, every candidate is scored again against the stages up to the command's last stage, so that a candidate of a step that stopped earlier never counts as meeting the whole sieve. The mismatch stage then runs as it does for any driver. ``make size`` runs the recipe of lna20 from ``blocks/lna20/start.toml`` with seed 1 (``START``, ``SEED`` and ``JOBS`` change them, and ``DRIVER`` with ``BUDGET`` runs a single driver instead).

``sieve-sizer size blocks/lna20/lna20.toml --driver recipe --seed 1 --start blocks/lna20/start.toml --jobs 6``, the command that ``make size JOBS=6`` runs, at commit 9fa5697 reached a point of lna20 that meets the whole sieve, and wrote it as ``blocks/lna20/sized.toml``. It ran 296 candidates and 32007 ngspice runs: 295 candidates and 31860 runs in step 1, and in step 2 the one candidate that step 1 left, which met the compression stage and whose 30 mismatch samples held. Its first candidates to meet every binding row of the stages bias, match, estimate, corners and compression were candidates 35, 41, 47, 290 and 296, after 3780, 4428, 5076, 31320 and 31977 runs. The lna20 datasheet (Sizing) gives the point's worst values. ``make size JOBS=4`` at commit f468eb7, after the first stage was given its own supply node and the sp, noise and p1db benches their inner supply leads, met the stages bias, match and estimate at the same candidates 35, 41 and 47, and corners and compression at candidates 134 and 140, after 14472 and 15129 runs, and its 30 mismatch samples held. It wrote another point, which was not committed (lna20 datasheet, Sizing). ``make size`` at commit 5624f8f, before the RF benches fed each end from its own supply source, met the estimate stage at the same candidate 47 but no point of the corners stage in 307 candidates and 33156 runs, its best point 0.53 dB short of the margined gain at slow_hot and 0.02 dB short of the margined S11 at fast_cold. With the estimate after the corners (``sieve-sizer size --driver recipe`` from the starting point at commit ead7127, whose feasibility phase still moved every coarse axis in each trial), the phase met the corners stage at candidate 99, after 10692 runs, and left the estimate 2.9 dB short (-21.9 dBm at hw_rw_cb) after 242 candidates, with q3_nx lowered from 10 to 7.

``polish`` evaluates one candidate at a time, so only the runs of that candidate are spread over the workers. A point that snaps to a candidate already run is answered from memory and costs nothing, and the search stops when the budget is spent.

The ``tpe`` study is stored in ``build/studies/NAME-tpe-SEED.db`` (SQLite) unless ``--storage`` names another database, such as ``postgresql://user@host/db``. The study is named ``NAME-tpe-SEED``, and a command that finds it resumes it. The budget counts the candidates that the study has completed, so a resumed study runs only the rest. A trial asked but not completed when the command was stopped is asked again with the same values, and the stale trial is marked failed. The stages of a study are fixed when it is created, and a study is refused with another ``--last``. A study also carries a fingerprint of everything its scores depend on: the tables of the specification and limits files (comments do not count), the template and the templates it includes, every bench deck and library, the kit's model files, the sizer's modules that compute a score, and the stages run. A command whose inputs differ from those of the study is refused with status 2, before anything is run or written, and the message names the first input that differs. A study is never resumed in part, so another ``--seed`` or removing the study starts afresh. A resumed session draws its random numbers from the seed and the count of trials already in the study, so it does not repeat the first session's points. Only one command may run a study at a time, because the stale trials are recognized by their running state.

When the whole sieve is run (no ``--last``) and the specification has a mismatch stage, ``size`` runs that stage on the candidates that meet every other binding row, in rank order, until one holds or five have been tried. The first that holds is written. If none holds, the best of them is written with its new score.

``size`` writes the best candidate as a point file, which ``check --point`` and ``netlist --point`` read. Its first line says that it is generated and must not be edited by hand. The next two give the command as it was run and the commit of the project, read when the command started and marked when the work tree differed from it. Comment lines then give the driver, seed, budget, candidates and runs, for the recipe each step's candidates, runs and last stage and the candidate and runs up to the first candidate that met every binding row of each step's stages, the best candidate's score, its objective as the row's sense, name and worst value (``objective maximize gain 8.703 dB``), and the worst-case table of the rows of the stages run, whose limits carry the sizing margins. While candidates are run a progress line (``candidates 16/3000, runs 1604``) is written to standard error. With ``nsga2``, ``size`` also writes the front beside the point file, named after it (``sized.front.csv`` for ``sized.toml``). Its first line says that it is generated, and the second gives the driver, seed, budget and band. The table has a header line, then one line for every candidate of the front that still meets every binding row, best first. The order is that of the objective row (least first for ``minimize``, greatest first for ``maximize``), or of the first ``front`` row when the objective row is not on the front. Each line gives the worst value of every ``front`` row in the row's unit, as judged and never negated, and then every variable. A run without such a candidate writes the header alone. ``perf/front.py CSV -o SVG`` draws the noise figure against the supply current of such a file, with the ``nf`` limit of the specification (lna20 unless ``--spec`` is given) as a dashed line, and refuses a file without candidates, a missing column or a field that is not a number. ``make front`` runs both on lna20 near ``POINT`` and writes ``doc/lna20_front.svg``.

When no candidate meets every binding row, the output file is left as it was, and the best candidate is written beside it with ``.infeasible`` before the suffix (``sized.infeasible.toml``, and ``sized.infeasible.front.csv`` with ``nsga2``). The command says where it wrote and that the output was left. Every file is first written under a temporary name and then renamed, so a stop while writing never leaves a part of a file.

Before its first candidate, ``size`` renders the template at ``--start``, or at the variables' starts when every variable has one, and checks the netlist as ``check`` does. An error is reported with status 2, and no study is created or changed. Without a start only the template's syntax is checked there. A fault of the template that shows only at a later point (an undefined name, or a netlist line that is refused) stops the command in the same way and is never stored as a failed candidate. A point that no device of the kit can build (an rppd or cmim out of range, or a spiral out of reach) is a failed candidate.

Ctrl-C stops ``size`` with status 130 and one line that says what was kept. A ``tpe`` study keeps every candidate it completed, and the same command resumes it. ``nsga2`` and ``polish`` keep nothing between commands, so the same command starts them again. No point file is written by an interrupted command.

``size`` exits with 0 when the best candidate meets every binding row, with 1 when it does not or when no candidate was run, with 2 on an error in its input files, and with 130 when it is interrupted.

Benchmark
---------

``perf/sizing.py`` runs the first step of the recipe, tpe and random search from the same start point with the same budget of candidates for each of seeds 1, 2 and 3. For each it prints the candidates and ngspice runs up to the first candidate that meets every binding row of the stages up to ``--last`` (``corners`` by default, stages 1 to 4), or "not reached" when no candidate within the budget does, and on a second line the same count for every stage up to it. The recipe's step stops after the batch that holds that candidate. With ``--whole`` it also runs the whole recipe and counts to the first candidate that meets the whole sieve, and the recipe's first line is then read from the whole run's first step, which is the same search. The recipe's header in ``sized.toml`` gives the same counts for each stage of a ``make size`` run. It is not run in CI.

``perf/sizing.py --seeds 1 2 3 --budget 300 --searches tpe random --jobs 2`` on lna20, from ``blocks/lna20/start.toml``, at commit ee8fcb4 gave the figures below. Each cell gives the candidate and, in parentheses, the ngspice runs up to the first candidate that meets every binding row of the stages up to the one named. Stages 1 to 3 are bias, match and estimate.

.. list-table::
   :header-rows: 1

   * - Seed
     - Search
     - First candidate of each stage
     - Runs of 300 candidates
     - CPU s
   * - 1
     - tpe
     - bias 42 (1135), match and the rest not reached
     - 8215
     - 667.4
   * - 1
     - random
     - bias 33 (892), match and the rest not reached
     - 8108
     - 646.8
   * - 2
     - tpe
     - bias 30 (811), match and estimate 255 (7056), corners not reached
     - 8301
     - 848.3
   * - 2
     - random
     - bias 28 (757), match and the rest not reached
     - 8056
     - 636.5
   * - 3
     - tpe
     - bias 53 (1378), match and the rest not reached
     - 8210
     - 698.2
   * - 3
     - random
     - bias 25 (676), match and the rest not reached
     - 8111
     - 628.4

Only tpe at seed 2 met the match stage, and no search reached the corners stage.

``perf/sizing.py --seeds S --budget 300 --searches recipe --whole --jobs 3`` at commit ee8fcb4, once for seed 2 and once for seed 3, ran the whole recipe. Seed 1 is ``make size`` (see Recipe runs). The whole sieve here is every stage but the mismatch stage, which ``size`` runs after the recipe.

.. list-table::
   :header-rows: 1

   * - Seed
     - Bias
     - Match
     - Estimate (stages 1 to 3)
     - Corners
     - Compression (whole sieve)
     - CPU s of the whole recipe
   * - 1
     - 35 (3780)
     - 41 (4428)
     - 47 (5076)
     - 290 (31320)
     - 296 (31977)
     - not measured
   * - 2
     - 36 (3888)
     - 41 (4428)
     - 47 (5076)
     - 171 (18468)
     - 176 (19017)
     - 6252.6
   * - 3
     - 35 (3780)
     - 43 (4644)
     - 55 (5940)
     - 179 (19332)
     - 185 (19989)
     - 6468.5

At every seed the first step met the corners stage within its 300 candidates, and the best point of the first step met the compression stage at once. make size at seed 1 went on to hold the 30 mismatch samples of its point. The recipe at seed 1 met stages 1 to 3 at candidate 47, after 5076 runs, and the corners stage at candidate 290, after 31320 runs (see Recipe runs). ``perf/sizing.py``'s recipe search at seed 1 is the same search as that run's first step, with the same seed, budget and stages, and was not run again. Random search did not meet the match stage within 300 candidates (8056 to 8111 runs) at any seed, so the ratio of its runs to the recipe's to the first point of stages 1 to 3 is not defined. It is above 8108/5076 = 1.6 at seed 1, the runs of the whole budget against the recipe's.

Independent bench
-----------------

``verify/rebench.py`` re-simulates lna20 from a plain netlist and compares its figures with those of the last ``signoff run signoff/lna20.toml``. It shares no code with the sizer or the layout package, and it reads none of the benches. Its own decks are in ``verify/``, and it writes each deck's header itself: the kit's ``cornerHBT.lib``, ``cornerRES.lib`` and ``cornerCAP.lib`` sections of the corner, ``.temp``, ``.param vdd``, the corner's own parameters, ``models/spiral.lib`` and the netlist. Each run has its own folder under ``build/rebench`` with a ``.spiceinit`` that sets one thread and loads the kit's compiled rppd model. Every deck stops after two million points, and a run that is stopped there fails, as does an ngspice error, a failed operating point, a sweep that stopped short, or a raw file that is missing or cannot be read. The corners, the supply and temperature conditions of the vce row and each row's sense (least for a ``min`` row, greatest for a ``max`` row) are read from the locked limits file ``signoff/lna20.limits.toml``.

Every row but vce is taken behind several supply feeds, and the worst over the feeds is kept. A feed is a series resistance and inductance from the ideal supply to vcc, listed once in ``FEEDS`` of ``verify/rebench.py``, from which the feed lines of every deck are written. The datasheet allows any lead from zero to 250 pH in series with 0.5 ohm. Leads of 10 to 25 pH resonate with the block's bypass just above the band, so an inner lead can be worse than either end. Their resistance is scaled from 0.5 ohm at 250 pH. Each feed has its own small-signal deck, in which each of the three copies of the block has its own lead, so that the copies stay apart. The leads are noiseless.

.. list-table::
   :header-rows: 1

   * - Feed
     - Resistance (ohm)
     - Inductance (pH)
     - Rows
   * - direct
     - 0
     - 0
     - gain, s11, s22, mu, nf, ip1db
   * - lead_10p
     - 0.02
     - 10
     - gain, s11, s22, mu, nf
   * - lead_12p5
     - 0.025
     - 12.5
     - gain, s11, s22, mu, nf
   * - lead_15p
     - 0.03
     - 15
     - gain, s11, s22, mu, nf
   * - lead_20p
     - 0.04
     - 20
     - gain, s11, s22, mu, nf, ip1db
   * - lead_25p
     - 0.05
     - 25
     - gain, s11, s22, mu, nf
   * - lead_250p
     - 0.5
     - 250
     - gain, s11, s22, mu, nf, ip1db

.. list-table::
   :header-rows: 1

   * - Row
     - Deck
     - Method
   * - gain, s11, s22
     - ``small_signal.sp``
     - AC analysis of one copy driven at rfin and one at rfout, each by a 1 V emf behind 50 ohm with 50 ohm at the other port. S11 is 2 v(rfin) - 1 and S21 is 2 v(rfout) of the first copy, and likewise from the second. The four ports' voltages are written as an ascii raw file and read into a scikit-rf network. Gain, S11 and S22 are taken over 66 points from 19.7 to 21.0 GHz.
   * - mu
     - ``small_signal.sp``
     - the same network from 10 MHz to 110 GHz at 100 points per decade. Edwards-Sinsky mu is computed from the S-parameters, and Rollett's K (from scikit-rf) and the greatest delta are reported beside it.
   * - nf
     - ``small_signal.sp``
     - two noise analyses over the band, one behind a noiseless 50 ohm source and one behind a source resistor at the circuit temperature T. Their difference in output noise power is the source's share at T, which is scaled by 290/T (in kelvin), so NF = 1 + N(noiseless) T / (290 (N(noisy) - N(noiseless))). The load and the supply lead are noiseless.
   * - ip1db
     - ``level.sp``
     - one transient for each level, from the operating point, at 32 steps per period. The fundamental of v(rfout) is taken by projection on a uniform grid of 20 whole periods after cubic resampling. The gain drop is taken against a level at -40 dBm, and the 1 dB point is interpolated linearly between neighbouring levels at most 1 dB apart, at 19.7, 20.35 and 21.0 GHz.
   * - vce
     - ``op.sp``
     - every ``npn13G2`` instance of the netlist is found by walking its subcircuits from lna20, and VCE is the difference of the node voltages at its first and third pins. The greatest VCE is taken at every corner and every combination of supply and temperature of the vce row, 81 operating points.

Each P1dB level is held 30 ns. The thermal time constant of the npn13G2 in the kit's model (rth times cth) is 4.9 ns at Nx = 1 and 5.5 ns at Nx = 10, so 30 ns is at least 5.5 time constants and leaves less than 0.5% of the self-heating drift in the gain. A level fails unless the fundamental of its last 20 periods agrees with that of the 20 periods before within 0.01 dB. The reference level at -40 dBm is held 5 ns, because at that level the signal adds no measurable dissipation and the operating point already holds the static self-heating, and the same check applies to it. Levels are placed on a 0.25 dB grid from -35 to +10 dBm, starting at -20 dBm, and each next level is aimed from the drops measured so far. A search that has no bracket after 10 levels fails. Each level is a separate run, so no level inherits the thermal or bias state of another.

``make rebench`` runs every row at every corner and condition on the schematic netlist ``blocks/lna20/lna20.spice``, with at most two ngspice runs at once, and writes ``doc/lna20_rebench.rst``. Each figure is compared with signoff's figure at the same corner and condition, and each row's worst value and corner, picked by the bench itself, with signoff's. The tolerances are 0.2 dB for gain, NF, S11 and S22, 0.5 dB for ip1db, 0.02 for mu and 10 mV for vce. A worst corner that differs from signoff's counts as a miss unless the bench's own values at the two corners agree within the tolerance. The bench refuses a signoff report that records another netlist than the one it is given, and it exits with 1 on any miss. ``make test`` runs the short form (``--short``), which is every row but ip1db at every corner and condition, after the signoff run of lna20.

``make rebench`` at commit 570bb86 took 2023 s of CPU and 24.4 minutes of wall time on two cores, almost all of it in the 54 P1dB searches (9 corners, 3 frequencies, 2 feeds), and its largest process peaked at 90 MB. A search took 37 s of CPU on average. The short form took 20.4 s of CPU and 16 s of wall time on two cores (``verify/rebench.py --short`` at commit 570bb86). With the seven small-signal feeds, the simulations of the short form on ``build/pex/lna20.spice`` took 122 s of CPU and 62 s of wall time on two cores, against 64 s and 33 s with the two feeds before. They were timed without the comparison, because no sign-off report of that netlist existed. Every figure of the schematic agreed with the sign-off run of the same netlist (``doc/lna20_rebench.rst``). The small-signal rows and vce agreed within 0.0001 dB and 0.1 mV, and ip1db read 0.01 to 0.09 dB higher than the p1db bench at every corner.

The ngspice runner
==================

The runner simulates a bench deck of the ID tile over the corners of the design file and a list of mismatch seeds, in batch ngspice, and returns every figure that the deck prints for each corner and seed. The equation models' fits, the optimiser and the ID benches stand on it. It uses the same model lines, corner parameters, temperature and simulator settings as ``signoff``, so a figure from the runner and the same figure from ``signoff sim`` agree.

Running a bench
---------------

You name a deck under ``benches/`` (or give the path of any deck) and choose the corners and seeds.

.. code-block:: console

   $ .venv/bin/anaprint run settle --corner tt --seeds 1-5
   $ .venv/bin/anaprint run level --seeds design -j 4

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``BENCH``
     - a deck name under ``benches/``, or the path of a ``.sp`` deck
     - none
   * - ``--corner NAME``
     - a corner or a crossing of ``designs/idtile/idtile.yaml``, repeated or separated by commas
     - every corner of the design file, and no crossing
   * - ``--seeds LIST``
     - mismatch seeds such as ``1-5,8``, or ``design`` for the design file's seed list
     - one nominal run a corner, with mismatch off
   * - ``-j N``
     - number of workers
     - the CPUs in the process's affinity
   * - ``--build FOLDER``
     - where the run folders, the cache and the report go
     - ``build``

While it runs, the command shows a bar with the count of finished samples. At the end it prints a short table with the least and greatest value of each figure at each corner, and writes ``build/report.csv``. That file has one line for each corner and seed, with every figure that the deck printed. A figure that the deck prints several times, such as ``t_settle_ns`` of the settle bench, gets one column for each value, ``t_settle_ns[1]``, ``t_settle_ns[2]`` and so on, in the order that the deck printed them.

The corners come from the design file, which repeats the locked corners of ``signoff/idtile.limits.toml``. A test holds the two equal. The design file also lists four crossings of the specification's ranges, ss_cold, ss_cold_low, ff_cold_low and ff_hot_low, where the preamplifier's input window is narrowest. The runner takes a crossing only where you name it, as in ``anaprint run threshold --corner ss_cold,ss_cold_low --seeds 1-5``.

Writing a deck for the runner
-----------------------------

The runner takes the same plain ngspice decks that ``signoff`` takes.

- The first line is a title.
- The deck takes its supply from ``{vdd}`` and instantiates the cells by name, such as ``idfront`` or ``idcore``. It holds no ``.include`` or ``.lib`` line, because the runner supplies the models and the cells.
- It has one ``.control`` block, which runs the analysis and prints every figure as ``name = number`` with ``echo``, ``print`` or ``meas``.
- It reports a failure with a line that starts with ``Error``.

The runner reads the names that the deck's ``echo``, ``meas`` and ``print`` lines give as the figures that every sample must print.

How a run is shared
-------------------

The runner starts a pool of workers. Each worker is one ngspice process with ``set num_threads=1``, serves one corner, and runs a contiguous share of that corner's seeds. Its deck holds the corner's model lines with ``MC_MM_SWITCH=1`` and runs the bench's control block once for each seed, after ``setseed S`` and ``mc_source``. ``mc_source`` parses the circuit again and draws the kit's mismatch statistics afresh, which ``setseed`` alone does not do, so the first sample is drawn this way too. Nominal runs have ``MC_MM_SWITCH=0`` and run the control block once.

A seed gives the same mismatch draw at every corner, because the kit's corners differ only in their corner parameters. The order of instances in a netlist decides which device gets which draw, so the schematic and the extracted netlist of one cell give different IDs for the same seed.

What a run leaves
-----------------

Every sample leaves a standalone deck, which carries ``.option seed=S`` in place of the loop, so that you can recompute any figure on that deck alone.

.. list-table::
   :header-rows: 1

   * - Path
     - Contents
   * - ``build/runs/BENCH/CORNER/seed_S/run.sp``
     - the standalone deck of seed S, with ``cells.spice`` and ``.spiceinit`` beside it
   * - ``build/runs/BENCH/CORNER/nominal/run.sp``
     - the standalone deck of a nominal run
   * - ``build/runs/BENCH/CORNER/worker_A-B/``
     - the deck that a worker ran for seeds A to B (``worker.sp``) and its ngspice output (``run.log``)
   * - ``build/cache/KEY.json``
     - the figures of one sample
   * - ``build/report.csv``
     - every figure of the last run, a line for each corner and seed

To recompute a figure, change to the sample's folder and run its deck:

.. code-block:: console

   $ cd build/runs/settle/tt/seed_3
   $ ngspice -b run.sp

The ``.spiceinit`` beside each deck holds the settings that ``signoff`` also uses (``ngbehavior=hsa``, ``ng_nomodcheck``, ``norefvalue``, ``numdgt=10`` and one thread), so run the deck from its own folder. A deck draws its mismatch as the runner did only beside that ``.spiceinit``, since ``ngbehavior=hsa`` changes the draw of a seed. Seed 3 of the level bench at tt gave LD = 1.18165 V in its folder and 1.17399 V in a folder without the file. The deck's own first comment lines, under its title, say the same, and ``test_kept_deck_draws_as_the_runner_only_beside_its_spiceinit`` repeats both runs.

The cache
---------

The runner keeps the figures of every sample under ``build/cache``, keyed by the SHA-256 of the sample's standalone deck, its cell netlist, its ``.spiceinit`` and every model file that the deck loads, followed through their ``.include`` and ``.lib`` lines. A change of one byte in any of them gives a new key, so a changed deck, cell or model is simulated again. A worker takes a lock on each key of its share before it starts, and two runs that need the same sample wait for the first, which simulates it once and leaves its figures for both. A fault's copy of the project has its own netlists, so it never reads the clean run's entries. Delete ``build/cache`` to start afresh.

Under signoff
-------------

Where a ``signoff`` bench runs ``anaprint run``, ``$SIGNOFF_HEADER`` is set, and the runner takes its model lines from that file and its cells from ``$SIGNOFF_NETLIST`` in place of the kit and ``cells/``. It runs the one corner that ``signoff`` names, drops the header's own seed line, and sets the mismatch switch and the seed of each sample itself.

The ID scan bench, ``python3 -m anaprint.idscan``, needs the typical corner's readouts at every corner, while ``signoff`` hands it the header of one corner only. It therefore holds that header's model files, temperature and supply to the kit's header of the same corner, fails where they differ, and runs both corners with the kit's header and ``signoff``'s cells. The typical readouts then have the same cache keys at every corner. The bench keeps its cache beside its corner folders, in ``build/signoff/idtile/spec/idscan/cache``, so that one ``signoff`` run simulates them once and the next run, which empties that folder, starts afresh.

Errors
------

A run stops at the first of these, with a message that names the deck and its log. No failed sample becomes a zero or is skipped.

.. list-table::
   :header-rows: 1

   * - Message
     - Meaning
   * - ``ngspice is not on PATH``
     - the machine has no ngspice where the runner looks for it
   * - ``ngspice error in seed S at line N``
     - ngspice or the deck printed a line starting with ``Error``, a failed measure, a time step too small or an aborted simulation
   * - ``seed S printed no NAME``
     - the deck names the figure NAME but did not print it for that sample
   * - ``garbled value of NAME`` or ``garbled line N``
     - a line of the form ``name = ...`` holds something other than one number
   * - ``NAME = nan in seed S is not a finite number``
     - the figure came out as ``nan`` or ``inf``
   * - ``the log ends before seed S finished``, ``unexpected start of sample``
     - the log is cut off or out of order, for example because ngspice stopped part way
   * - ``ngspice exited with code C``
     - ngspice ended with an error code
   * - ``ngspice hung and was stopped after T s``
     - a worker ran for longer than 1800 s a sample, and the runner stopped it. This guards against a hung process only, and every budget of the project is a count
   * - ``seed S appears twice``, ``seed X is not a whole number of 1 or more``
     - the seed list has a repeat, a fraction, a word or a seed below 1
   * - ``corner NAME is not in the design file``
     - the corner is not one of the design file's corners
   * - ``unknown kit``
     - the design file names a kit that ``anaprint/kit.py`` does not know
   * - ``the runner supplies models and cells``
     - the deck holds its own ``.include`` or ``.lib`` line

Deck settings
-------------

Each transient deck takes its first time step, its largest time step and any simulator options from the section ``simulation`` of ``designs/idtile/idtile.yaml``. The deck generators write them as they stand there, the options on one ``.options`` line after the deck's title and the steps on its ``tran`` line, and a test holds every committed deck to the design file. ``signoff`` keeps a deck's ``.options`` line, so its runs and the runner's take the same settings.

.. list-table::
   :header-rows: 1

   * - Deck
     - Largest time step
     - Options
   * - scan
     - 2 ns
     - ``reltol=2e-4 abstol=1e-10 vntol=1e-5``
   * - settle
     - 0.5 ns
     - ``abstol=1e-10 vntol=1e-5``
   * - reference
     - 1 ns
     - ``abstol=1e-10 vntol=1e-5``
   * - threshold
     - 2 ns
     - ``reltol=3e-4 abstol=1e-10 vntol=1e-5``
   * - offset
     - 0.5 ns
     - ngspice's defaults
   * - sweep
     - 2 ns
     - ngspice's defaults

Every deck starts with a step of 0.1 ns. The decks that run many times in a sign-off run, scan, settle, reference and threshold, had their settings chosen once against the tight run of the same deck, a largest step of 0.5 ns with ``reltol=1e-4``, which the design file keeps as ``tight``. You repeat such a choice with ``anaprint tolerance``, which renders the deck with its settings and with the tight ones, runs both over the corners and the seeds you give, and compares them.

.. code-block:: console

   $ .venv/bin/anaprint tolerance scan --seeds 1-5
   $ .venv/bin/anaprint tolerance reference --seeds 1-5 --try maximum_step_ns=5 --try abstol=1e-10

``--try KEY=VALUE`` lays a setting over the design file's, so that you can try one before you write it into the design file. The command fails where a figure moves more than it allows.

.. list-table::
   :header-rows: 1

   * - Deck
     - The tight run's figure that must be kept
   * - scan
     - the same 64 bits and the same misreads (steps larger than 10 mV whose bit has the wrong sign) in every readout, and every level, ``stored_v`` or ``latched_v``, within 0.1 mV
   * - settle, reference, threshold
     - every printed figure that a row of ``signoff/idtile.limits.toml`` or ``signoff/idtile.toml`` names within a tenth of that row's margin, which is the distance of the tight run's value from the nearer limit. The settle bench's ``tau_ratio`` comes from its post model

Where one run prints a conditional figure that the other leaves out, the command counts it without judging it. The settle bench fits a tail only where LD is still more than 8 mV from its level 5 ns after the step, and at tt with seed 3 one step sits on that edge, so the tight run fits one ``tau_ratio`` more than the others.

The settings were chosen first at the 4.95 Mbit/s of the sizes before the search repair, and chosen again at the 10 Mbit/s of the shipped sizes, where a cycle lasts 6.25 ns instead of 12.6 ns. The second choice is under Choice at 10 Mbit/s below.

The table below records the first choice, with every run that it took, over seeds 1 to 5 at tt, ss_hot and ff_cold. The CPU time of a sample is the command's own count, taken while other runs shared the machine, so it only orders the settings. The costs in the section on the budget come from runs side by side.

.. list-table::
   :header-rows: 1

   * - Deck and settings
     - Against the tight run
     - CPU a sample
   * - scan, tight
     - the reference
     - 80.4 s
   * - scan, 10 ns, ``abstol=1e-10 vntol=1e-5`` (before)
     - the same bits and misreads in all 15 readouts. Levels within 0.60 mV
     - 24.2 s
   * - scan, 5 ns, ``abstol=1e-10 vntol=1e-5``
     - 1 bit differs, the misreads are the same. Levels within 0.25 mV
     - 25.9 s
   * - scan, 10 ns, ``reltol=3e-4 abstol=1e-10 vntol=1e-5``
     - the same bits and misreads. Levels within 0.21 mV
     - 28.5 s
   * - scan, 10 ns, ``reltol=2e-4 abstol=1e-10 vntol=1e-5``
     - the same bits and misreads. Levels within 0.100 mV
     - 36.1 s
   * - scan, 10 ns, ``reltol=1e-4 abstol=1e-10 vntol=1e-5``
     - the same bits and misreads. Levels within 0.066 mV
     - 51.4 s
   * - scan, 5 ns, ``reltol=2e-4 abstol=1e-10 vntol=1e-5`` (chosen)
     - the same bits and misreads. Levels within 0.073 mV
     - 26.7 s
   * - scan, 5 ns, ``reltol=1e-4 abstol=1e-10 vntol=1e-5``
     - the same bits and misreads. Levels within 0.037 mV
     - 41.6 s
   * - scan, 2 ns, ``abstol=1e-10 vntol=1e-5``
     - 1 bit differs, the misreads are the same. Levels within 0.077 mV
     - 37.6 s
   * - settle, 2 ns, ngspice's defaults (before)
     - ``t_settle_ns`` within 2.3 ns of 19.1 ns allowed, ``tau_ratio`` within 0.0051 of 0.0078
     - not counted
   * - settle, 5 ns, ``abstol=1e-10 vntol=1e-5`` (chosen)
     - ``t_settle_ns`` within 1.8 ns of 14.5 ns allowed, ``tau_ratio`` within 0.0051 of 0.0078
     - not counted
   * - settle, 10 ns, ``abstol=1e-10 vntol=1e-5``
     - ``t_settle_ns`` within 4.5 ns of 14.5 ns allowed, ``tau_ratio`` within 0.0051 of 0.0078
     - not counted
   * - reference, 1 ns, ngspice's defaults (before)
     - ``kickback_mv`` within 0.009 mV of 0.090 mV, ``reference_error_mv`` within 0.006 mV of 0.099 mV
     - 18.6 s
   * - reference, 2 ns, ``abstol=1e-10 vntol=1e-5`` (chosen)
     - ``kickback_mv`` within 0.073 mV of 0.077 mV, ``reference_error_mv`` within 0.017 mV of 0.088 mV
     - 11.9 s
   * - reference, 5 ns, ``abstol=1e-10 vntol=1e-5``
     - ``kickback_mv`` moved 0.47 mV, against 0.073 mV allowed
     - 10.6 s
   * - threshold, 2 ns, ngspice's defaults (before)
     - ``threshold_mv`` moved 0.508 mV at tt with seed 1, against 0.293 mV allowed
     - 20.0 s
   * - threshold, 0.5 ns, 1 ns or 10 ns, ``abstol=1e-10 vntol=1e-5``
     - ``threshold_mv`` moved 0.512 mV, 0.511 mV and 1.008 mV
     - 34.8 s, 23.5 s, 14.2 s
   * - threshold, 2 ns, ``reltol=1e-4``
     - ``threshold_mv`` moved 0.258 mV at ss_hot with seed 1, against 0.241 mV allowed
     - 22.4 s
   * - threshold, 2 ns, ``reltol=3e-4``
     - ``threshold_mv`` within 0.252 mV of 0.293 mV
     - 19.0 s
   * - threshold, 2 ns, ``reltol=3e-4 abstol=1e-10 vntol=1e-5`` (chosen)
     - ``threshold_mv`` within 0.252 mV of 0.293 mV
     - 18.6 s

The scan deck's choice was made twice. The first kept the bits and the misreads and let the levels move by 0.60 mV. The ID scan asks for levels within 0.1 mV as well, and the second choice holds them there. Its rows from 10 ns with ``reltol=2e-4`` on ran against a tight run of the deck that also prints the range of X, 90.8 s of CPU a sample. The CPU a sample of those rows shifts with the load of the machine, so the choice among the settings that passed took the costs side by side below, at tt with seed 1, each deck in turn on one core while other runs used the other cores.

.. list-table::
   :header-rows: 1

   * - Scan deck settings
     - CPU of one readout, in rounds
     - Mean
   * - 10 ns, ``abstol=1e-10 vntol=1e-5`` (before)
     - 23.4 s, 20.2 s, 21.6 s, 24.6 s, 23.7 s
     - 22.7 s
   * - 10 ns, ``reltol=2e-4 abstol=1e-10 vntol=1e-5``
     - 27.5 s, 30.6 s
     - 29.1 s
   * - 5 ns, ``reltol=2e-4 abstol=1e-10 vntol=1e-5`` (chosen)
     - 32.4 s, 30.9 s, 27.7 s
     - 30.3 s
   * - 10 ns, ``reltol=1e-4 abstol=1e-10 vntol=1e-5``
     - 33.0 s, 33.5 s, 33.9 s, 33.0 s
     - 33.3 s
   * - 5 ns, ``reltol=1e-4 abstol=1e-10 vntol=1e-5``
     - 37.8 s, 32.9 s, 32.3 s
     - 34.3 s

The setting at 10 ns with ``reltol=2e-4`` is the cheapest, but it moves a level by 0.100 mV, the whole allowance to four digits. The setting chosen then kept a quarter of the allowance and cost 1.34 times the readout before.

The first choice took 5 ns for the settle bench although 10 ns held the tight run's figures too. The settle tests drive the deck's own measurement with a synthetic tail, a pure 10 ns time constant, and at 10 ns that tail read ``tau_ns`` up to 14% off and ``t_settle_ns`` 3.1 ns short, where at 5 ns it read ``tau_ns`` within 4% and ``t_settle_ns`` 0.6 ns short. The tests themselves run that tail at 2 ns, under which their cases were made.

The commands were ``anaprint tolerance DECK --seeds 1-5`` with the deck's settings in the design file, or with ``--try`` for each setting tried. The threshold bench is the one deck that the choice made finer. Its search ends 0.25 mV wide, so one trial decided the other way moves ``threshold_mv`` by up to 0.25 mV, which is most of the allowance, and only a tighter ``reltol`` kept every move inside it. A reference run at 2 ns read one bit at tt with seed 3 otherwise than the tight run. That bit has no row.

The decks write their phases and selects as PWL sources, with times of twelve significant digits, so that edges which fall together, such as those of REG and REG_N or of a column and a row at an address step, share their time points. The scan deck writes them as PULSE sources instead, one line a source, so that the deck reads in one screen. The other decks follow when they are next changed.

A first try of PULSE sources failed. Printed to twelve digits, the pulses of a column (eight bits) and of a row (sixty-four bits) put edges that fall together up to 10 as apart, and ngspice stopped on a time step too small at 6.47 us in the tight run. With PULSE phases and PWL selects, the scan deck at 10 ns and ngspice's defaults read 7 bits of 6 readouts (seeds 1 and 2) otherwise than the tight run, where the PWL deck read none, and at 20 ns with ``reltol=3e-3 trtol=30 chgtol=1e-13 abstol=1e-10 vntol=1e-5`` it read 65 bits of 15 readouts otherwise, steps of 293 mV among them. That run had PULSE phases as well, so the two causes are not told apart, but the looser tolerances that a run of 10 bits had passed do not hold over whole readouts.

The scan deck's pulses now put every time on a 1 fs grid, so that a delay plus widths and periods equals the delay of the edge that falls with it in the deck's decimals, and a test holds them equal. The edges of all 65 bits lie within 0.002 ps of the PWL deck's. The runs below compared the PULSE deck with its own tight run over seeds 1 to 5 at the three corners, before the deck printed the range of X. The two tight runs, PULSE and PWL, read the same bits and misreads in all 15 readouts, with levels within 0.006 mV.

.. list-table::
   :header-rows: 1

   * - PULSE scan deck, settings
     - Against its tight run
     - CPU a sample
   * - 10 ns, ``abstol=1e-10 vntol=1e-5``
     - 18 bits of 7 readouts differ, and their misreads too. Levels within 0.6 mV
     - 19.8 s
   * - 10 ns, ``reltol=1e-4 abstol=1e-10 vntol=1e-5``
     - the same bits and misreads. Levels within 0.066 mV
     - 34.2 s
   * - 5 ns, ``reltol=2e-4 abstol=1e-10 vntol=1e-5`` (chosen)
     - the same bits and misreads. Levels within 0.073 mV
     - 31.1 s
   * - 2 ns, ``abstol=1e-10 vntol=1e-5``
     - the same bits and misreads. Levels within 0.088 mV
     - 31.2 s

At the chosen settings the PULSE deck reads the same as the PWL deck, and side by side at tt with seed 1 on one core it took 31.5 s and 32.1 s of CPU against 28.8 s and 32.1 s for the PWL deck. At 10 ns with ngspice's default ``reltol`` it does not. In a rerun of ff_cold with seed 2, the PULSE deck stepped over 14 of the 1036 ends of a rise, where the PWL deck has a time point on every corner, and each of the 5 bits that it read wrongly had the end of its latch rise skipped. A PULSE deck can therefore lose edges where a PWL deck keeps them, and any change of its settings needs ``anaprint tolerance`` again. The scan deck of the first choice, with its pulses and the range of X, passed ``anaprint tolerance scan --seeds 1-5`` once more at its settings, with the same bits and misreads in all 15 readouts and levels within 0.073 mV, against a tight run of its own.

Choice at 10 Mbit/s
~~~~~~~~~~~~~~~~~~~

The sizing run of the search repair chose 10 Mbit/s, and at that rate the first choice no longer held the tight run of the scan, settle and reference decks. The runs below took ``anaprint tolerance DECK --seeds 1-5 -j 8`` on the shipped sizes, with ``--try`` for each other setting, over seeds 1 to 5 at the three corners, each try against the same tight run. The CPU a sample is again the command's own count, taken while other runs shared the machine.

.. list-table::
   :header-rows: 1

   * - Deck and settings
     - Against the tight run
     - CPU a sample
   * - scan, tight
     - the reference
     - 57.2 s
   * - scan, 5 ns, ``reltol=2e-4 abstol=1e-10 vntol=1e-5`` (the first choice)
     - 1 bit differs, the misreads are the same. Levels within 0.135 mV
     - 27.2 s
   * - scan, 2.5 ns, the same options
     - the same bits and misreads. Levels within 0.104 mV
     - 25.3 s
   * - scan, 2 ns, the same options (chosen)
     - the same bits and misreads. Levels within 0.086 mV
     - 28.9 s
   * - settle, tight
     - the reference
     - 42.3 s
   * - settle, 5 ns, ``abstol=1e-10 vntol=1e-5`` (the first choice)
     - ``tau_ratio`` moved 0.078 against 0.0021 allowed. ``t_settle_ns`` within 3.0 ns of 17.9 ns
     - 5.3 s
   * - settle, 1 ns, the same options
     - ``tau_ratio`` moved 0.010 against 0.0036 allowed. ``t_settle_ns`` within 0.44 ns of 17.5 ns
     - 19.6 s
   * - settle, 0.5 ns, the same options (chosen)
     - ``tau_ratio`` within 0.00056 of 0.0020, ``t_settle_ns`` within 0.23 ns of 19.7 ns
     - 38.9 s
   * - reference, tight
     - the reference
     - 21.5 s
   * - reference, 1 ns, ``abstol=1e-10 vntol=1e-5`` (chosen)
     - ``kickback_mv`` within 0.028 mV of 0.081 mV, ``reference_error_mv`` within 0.014 mV of 0.099 mV
     - 12.6 s
   * - threshold, tight
     - the reference
     - 26.8 s
   * - threshold, 2 ns, ``reltol=3e-4 abstol=1e-10 vntol=1e-5`` (kept)
     - ``threshold_mv`` within 0.262 mV of 0.373 mV
     - 14.8 s

The settle bench's tail has a time constant of about 5 ns at these sizes, so its fit needs time points well inside it, and the allowance of ``tau_ratio`` is small because a mismatch sample at ff_cold reads it within 0.02 of the row's 0.5 on the schematic. A first run of the same study on the first 10 Mbit/s sizes of this landing, which the second sizing run replaced, also found the reference deck at 2 ns outside its allowance (``kickback_mv`` moved 0.175 mV against 0.064 mV) and passing at 1 ns, so the reference deck was not tried at 2 ns again.



Cost of a run
-------------

The figures below come from one series of runs on the schematic of the analog front at tt, on an 8-core machine with nothing else running, each wall time taken once with the shell's ``time``. The front was then named idcore and is idfront now. The level deck is an operating point of the front at address 0, and the settle deck is the 7.2 us transient of the settle bench.

.. list-table::
   :header-rows: 1

   * - Deck
     - Fresh process a sample
     - Re-parse a sample
   * - level
     - 0.40 s
     - 0.12 s
   * - settle
     - 5.04 s
     - 4.39 s

The fresh-process cost is the mean of running 20 standalone level decks (seeds 2 to 21) and 5 standalone settle decks (seeds 2 to 6) one after another with ``ngspice -b run.sp``. The re-parse cost is the difference between a one-worker run of 21 seeds and one of 1 seed, over 20, and for the settle deck between 6 seeds and 1, over 5. Re-parsing saves two thirds of an operating point, and an eighth of a settle run, whose transient dominates.

.. list-table::
   :header-rows: 1

   * - Workers
     - 200 level samples
     - Speed-up over one worker
   * - 1
     - 26.6 s
     - 1.0
   * - 2
     - 14.3 s
     - 1.9
   * - 4
     - 7.9 s
     - 3.4
   * - 8
     - 5.0 s
     - 5.3

Each line is ``anaprint run level --corner tt --seeds 1-200 -j N --build build/bench/jN`` with a fresh build folder, so that nothing came from the cache. Right after the 8-worker run, ``signoff sim signoff/idtile.toml level --schematic --corner tt --samples 200`` took 13.7 s for the same 200 samples, and a second 8-worker run of the runner took 4.5 s. The runner's wall time is therefore 0.33 to 0.36 of ``signoff sim``'s for these 200 samples. The ``ld_v`` and ``idd_ua`` of all 200 of ``signoff sim``'s fresh-process samples equal the runner's re-parsed ones digit for digit.

The tests in ``tests/test_runner.py`` hold the same agreement for seeds 1 to 3, between the runner's samples and their standalone decks run alone.

Profile of a readout
--------------------

``anaprint profile`` counts where one readout of the scan deck spends its time points, its Newton iterations and its time, phase by phase of a bit. It runs the deck twice in one folder under ``build/profile``. The first run is undisturbed, and its time vector gives the time points of each phase. The second halts at every phase boundary of eight bits, one in each row of the array, and ngspice's own counts (``rusage traniter tranpoints trantime``) at each halt give the iterations and the analysis time of each phase. A halt adds a few time points, which the column Halted shows against the undisturbed count. The iterations are those of the halted run.

.. code-block:: console

   $ .venv/bin/anaprint profile --corner tt --seed 1

The tables give a bit's mean at tt with seed 1, first for the scan deck before the deck settings above (2 ns, ngspice's defaults, ``anaprint profile --deck`` on the deck of that commit) and then for the deck with its chosen settings. The time column is the phase's share of the halted bits' analysis time. Both runs shared the machine with other runs.

.. list-table:: Before, 12365 time points and 41288 iterations over 65 bits
   :header-rows: 1

   * - Phase
     - Span in the bit
     - Time points
     - Halted
     - Iterations
     - Iterations a point
     - Time
   * - address step
     - 0 to 1.4 ns
     - 14.4
     - 24.6
     - 90.5
     - 3.68
     - 11.1%
   * - settling
     - 1.4 ns to cycle 9
     - 63.4
     - 73.1
     - 187.5
     - 2.56
     - 25.3%
   * - latch and register
     - cycle 9
     - 44.2
     - 54.2
     - 206.4
     - 3.80
     - 29.7%
   * - storage edge and kick
     - cycle 10
     - 24.5
     - 33.5
     - 115.5
     - 3.45
     - 14.2%
   * - storage
     - cycle 11 to 0.2 ns before the end of cycle 14
     - 25.6
     - 31.0
     - 71.9
     - 2.32
     - 9.4%
   * - storage end and gap
     - the rest of the bit
     - 16.9
     - 26.5
     - 69.1
     - 2.61
     - 10.3%

.. list-table:: With the chosen settings, 8085 time points and 27874 iterations over 65 bits
   :header-rows: 1

   * - Phase
     - Span in the bit
     - Time points
     - Halted
     - Iterations
     - Iterations a point
     - Time
   * - address step
     - 0 to 1.4 ns
     - 14.4
     - 22.5
     - 84.6
     - 3.76
     - 17.3%
   * - settling
     - 1.4 ns to cycle 9
     - 21.7
     - 29.9
     - 77.6
     - 2.60
     - 15.9%
   * - latch and register
     - cycle 9
     - 44.2
     - 52.1
     - 195.8
     - 3.76
     - 34.1%
   * - storage edge and kick
     - cycle 10
     - 22.4
     - 28.2
     - 96.5
     - 3.42
     - 17.1%
   * - storage
     - cycle 11 to 0.2 ns before the end of cycle 14
     - 5.8
     - 12.0
     - 25.1
     - 2.09
     - 4.4%
   * - storage end and gap
     - the rest of the bit
     - 14.2
     - 22.0
     - 57.9
     - 2.63
     - 11.2%

The longer step takes two thirds of the points out of the flat parts, settling and storage, and leaves the edges as they were. A readout now spends about 95 of its 124 points a bit and four fifths of its time at the address step, the latch and the storage edges, where the edges' breakpoints and the latch's regeneration set the step. The latch cycle alone takes a third of the time at close to four iterations a point. What is left to gain lies at the edges and in the latch, not in a longer step.

Budget of a sign-off run
------------------------

``.ci/run`` prints its wall time. On a clean clone of the ID scan's landing, run under ``taskset -c 0,1`` so that it had two cores, it took 2879 s, or 48.0 minutes. The unit tests' seconds and each check's come from that run's log, and the set-up, the builds and the second simulation share the remaining 63 s by their own log lines.

.. list-table::
   :header-rows: 1

   * - Step, in CI's order
     - Minutes on two cores
   * - set-up, netlists and the unit tests (``make test``, whose tests took 309 s)
     - 5.4
   * - benches and layouts, lock, DRC, LVS and extraction of idfront
     - 0.6
   * - the specification's benches (settle, offset, reference, threshold, headroom and the ID scan's 60 readouts)
     - 26.0
   * - the faults (cap_shorted's own 60 readouts, mux_quarter_width and load_open)
     - 15.4
   * - ``make idscan-second``, two readouts through ``signoff sim``
     - 0.6
   * - total
     - 48.0

On a clean clone of the comparator's layout landing (its commit that names the guard-ring check's arguments in whole words), under the same two cores, ``.ci/run`` took 2414 s, or 40.2 minutes. The unit tests took 217 s, the specification's benches 1329 s and the faults, now with guard_ring_missing, 788 s, and the set-up, the builds, the guard-ring check, DRC, LVS and extraction of idfront, idbias and idcomp and the second simulation shared the remaining 80 s. This run shared the machine with other runs on its other cores, so its times are no exact measure of the change from the earlier landing.

On a clean clone of the sizing search's repair (its commit that shares the first stage's corner figures between the scalar and the array paths), under the same two cores and with an empty HOME, ``.ci/run`` took 2601 s, or 43.4 minutes. The unit tests took 277 s, the specification's benches 1526 s and the faults 734 s, and the set-up, the builds, the guard-ring check, DRC, LVS and extraction and the second simulation shared the remaining 64 s. On all 8 cores of this machine, with the same empty HOME, the same commit's run took 1138 s, or 19.0 minutes, with 308 s of unit tests, 495 s of the specification's benches, 261 s of faults and 74 s for the rest. The unit tests run mostly in one process, so they gain little from the extra cores, and at 5.1 minutes they are past the plan's 3 minutes on either machine.

The ID scan's three corner commands spend most of the specification's benches, and cap_shorted's own 60 readouts most of the faults. The fault has been caught since the 10 Mbit/s sizes, whose shorted copy flips 17.2% of the bits at ss_hot. The costs a run of the decks are those measured below, at tt with seed 1 on idcore's or idfront's schematic. The column of 4.95 Mbit/s is the mean of two or three rounds in which each deck ran in turn with the deck before on one core. The column of 10 Mbit/s is the mean of two rounds in which the six decks of the shipped sizes ran side by side, each on a core of its own, while a CI run held two other cores. You repeat a timing with the standalone deck that ``anaprint run DECK --corner tt --seeds 1`` leaves in its run folder, timed with ``/usr/bin/time ngspice -b run.sp``.

.. list-table::
   :header-rows: 1

   * - Deck
     - Runs in sign-off
     - CPU a run at 4.95 Mbit/s
     - CPU a run at 10 Mbit/s
   * - settle
     - 15
     - 5.1 s
     - 34.7 s
   * - offset
     - 15
     - 2.0 s
     - 1.3 s
   * - reference
     - 15
     - 11.4 s
     - 9.4 s
   * - threshold
     - 15
     - 21.3 s
     - 12.7 s
   * - headroom, with its post model
     - 150
     - 1.8 s
     - 0.7 s
   * - scan, one readout
     - 60 for the ID scan, 60 for cap_shorted, 2 for the second simulation
     - 30.3 s
     - 27.3 s

The settle deck's step of 0.5 ns, chosen again for 10 Mbit/s (section Deck settings), makes it the dearest deck a run, at 6.8 times its cost at 4.95 Mbit/s, while every other deck costs less than in the earlier column. The settle bench's 15 runs now take about 8.7 core-minutes and the 60 readouts of the ID scan about 27. The parts still to come add, by the plan's counts, the builds, extraction and LVS of idcore, idseq and idtile, nine readouts of the extracted tile and the sequencer bench. Extraction of idcore also raises the cost of every idcore deck, by up to the factor of about two that the capacitance-only stand-in below cost a readout, so the count on two cores nears 60 minutes once idcore is extracted unless a lever comes first. The levers left, in the plan's order, are the readout's cost (the latch cycle is a third of it, and a longer step no longer helps) and a threshold search with fewer trials than bisection.

Before idcore is laid out whole, a stand-in of it measured what extraction does to a readout. In copies of the project outside the repository, ``signoff extract signoff/idtile.toml idcomp idfront`` extracted the two laid-out parts, whose subcircuits then replaced the schematic ones inside ``cells/idcore.spice``, and ``signoff sim signoff/idtile.toml scan --corner tt --samples 2 -j 2`` ran two readouts on two cores of an otherwise busy machine.

.. list-table::
   :header-rows: 1

   * - idcore's netlist
     - Parasitic elements in idfront and idcomp
     - Wall time of the two readouts
   * - schematic
     - none
     - 31.5 s
   * - extraction with capacitance, signoff's default
     - 1449 and 190 capacitors
     - 63.5 s
   * - extraction with resistance and capacitance (``parasitics = "rc"``)
     - 24841 and 1138 resistors, with their capacitors
     - neither readout had finished when signoff stopped it after 30 minutes

With capacitance alone a readout costs about twice the schematic's, which the count above cannot take at 60 readouts for the ID scan and 60 for cap_shorted. With resistance, a readout costs more than 60 times the schematic's, so the plan's extraction of idcore with ``parasitics = "rc"`` and its budget of 25 s a readout cannot both hold with Magic's full resistance network. signoff lets a project sign off on its own extraction (``extracted`` in ``signoff help drawn``), which must match the schematic and hold at least half of Magic's capacitance, and that is one way that the next part can keep the resistance of LD, X and the group nodes only.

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

Where a ``signoff`` bench runs the command, such as the idscan bench of the ID benches, ``$SIGNOFF_HEADER`` is set, and the runner takes its model lines from that file and its cells from ``$SIGNOFF_NETLIST`` in place of the kit and ``cells/``. It runs the one corner that ``signoff`` names, drops the header's own seed line, and sets the mismatch switch and the seed of each sample itself.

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

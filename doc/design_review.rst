Design review of the ID tile
============================

This page keeps the project's own record of the review that the plan went through before any design work, and of the cases that a second reading of the plan raised. For each finding you find the failing case, its severity, what the design does about it, and the test or run that covers it. Where that test or run belongs to a part that is not built yet, the entry says so, and the part's row in ``signoff/pending`` carries the rule.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - A mux cut to a quarter width settles faster, not slower, because the load resistance swamps the switches' on-resistance and narrower switches carry less junction capacitance.
     - high
     - The mux widths have no lower bound above the kit's minimum, and the design is not changed to make the fault fail. The chosen switches are already at the kit's minimum width of 0.42 um, so a quarter of it is below the kit's minimum. The netlist writer refuses the patched sizes, the fault cannot be simulated, and it stays listed under ``idtile:faults:mux_quarter_width``.
     - The whole run ``signoff run signoff/idtile.toml`` reports the fault's build as failed, which is no catch. To see the trend that the review predicted, the settle bench ran at schematic level at tt on the shipped sizes and on a copy with every mux switch four times as wide (1.68 um). The wide copy settled in 58.4 ns at worst nominally and 111.0 ns over 5 mismatch samples, against 43.5 ns and 98.5 ns for the shipped 0.42 um switches, so the narrower mux is the faster one.
   * - 2
     - A 64-bit readout of the extracted tile costs minutes, so an ID scan of 60 readouts on the whole tile does not fit CI.
     - high
     - The ID, settling, offset and reference benches run on idcore with ideal select and phase sources. Only the readout bench, which is not built yet, runs the tile with its sequencer.
     - One sweep of all 64 addresses of the extracted idcore front at the rated timing, 25.6 us of simulated time at tt on one core, took 24.9 s and 30.5 s of wall time in two runs. The command was ``signoff sim signoff/idtile.toml sweep --corner tt -j 1``, followed by ``ngspice -b run.sp`` timed in ``build/signoff/idtile.sim.sweep/spec/sweep/tt/``. The budget of one idcore readout is reset from the plan's 20 s to 30 s, which puts the clean sign-off's 60 idscan readouts and cap_shorted's 60 at about 60 core-minutes, and the whole sign-off at about 45 minutes on 2 cores once idscan exists.
   * - 3
     - The CI budget broke on signoff's own scheduling of faults and time-outs.
     - high
     - ``.ci/run`` prints its own wall time. The runner's pool of workers sizes itself from the CPUs in the process's affinity, not from signoff's share (``doc/runner.rst``). The idscan bench's ``minutes`` comes with idscan, which is not built yet (``unbuilt:benches``).
     - ``.ci/run`` on a clean clone of this landing took 450 s on 2 cores and 228 s on 8 cores, with the settle, offset and reference benches at 3 corners, the settle and reference benches over 5 samples each, and both faults. The count for the parts still to come is under Runs of findings 11 and 12 below.
   * - 4
     - A settle bench on the tile would have to clock through all 64 bits to reach the wrap from 63 to 0.
     - high
     - The settle bench drives idcore's selects directly, through first-level steps and every step from 8k+7 to 8k+8, including 63 to 0.
     - ``benches/settle.sp``
   * - 5
     - A rate measured from STROBE edges at exactly the specification's 2 Mbit/s flickers between met and missed.
     - high
     - The design file bounds the rated bit rate at 2.5 Mbit/s or more, and the sizing run chose 4.95 Mbit/s, at which every bench of idcore runs. The readout bench that measures the rate is not built yet.
     - the reference and scan benches at the rated timing now, the readout bench later (``unbuilt:benches``)
   * - 6
     - No row named the kickback bench, so kickback into LD before storage went unchecked.
     - medium
     - The reference bench prints reference_error_mv and kickback_mv on idcore with its comparator. ``signoff/idtile.toml`` holds the project's binding reference_error row and its kickback stretch row, each at 1 mV over 5 samples at every corner.
     - Built. Both rows are met on idcore's schematic (Runs of findings 11 and 12 below), and ``idtile:spec:reference_error`` stays listed until idcore is laid out
   * - 7
     - With four cycles a bit the non-overlap gap was zero, and the storage kick was not recovered by the end of storage.
     - medium
     - A bit has 16 cycles (``cycles_per_bit``, held at 16 by the design file's bounds). Storage starts 1 ns after the latch resets and ends with cycle 14, a cycle before the next address step. The reference bench prints the storage hand model, R_load x (C_s + C_LD), beside the recovery that it fits.
     - Built, the reference bench
   * - 8
     - With the sampling capacitor shorted, each bit only compares LD with the preamplifier's trip point, and a trip point outside the spread of LD levels hides the fault.
     - medium
     - The preamplifier's reference comes from two replica branches of a cell and the load in idbias, near the median LD level. The shorted copy was simulated once at schematic level before layout.
     - The run is under The shorted sampling capacitor below. The fault is entered as cap_shorted and judged by the ID scan over seeds 1 to 20. It went uncaught on the sizes up to the headroom repair, and the ID scan catches it on the shipped sizes of the search repair, where the bit_flips row reads 17.2% for the faulted copy on idcore's schematic
   * - 9
     - At 2 Mbit/s, 56 uA gives 50.4 pJ a bit, over the 50 pJ stretch.
     - medium
     - The supply-current target is 50 uA. The readout bench that measures it is not built yet.
     - not built yet (``unbuilt:benches``)

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - What the design does
     - Status
   * - 1
     - The ID rows run on idcore with ideal phases, and the extracted tile runs only with nominal devices, so a phase fault of the real sequencer that leaves DOUT constant would pass every row.
     - The readout bench gets an 8-bit run of the extracted idtile with a mismatch seed at each corner, in which DOUT read at STROBE must match the sign of each settled LD step above 10 mV.
     - not built yet, listed under ``unbuilt:benches``
   * - 2
     - With storage open the preamplifier input follows the whole LD step through the sampling capacitor, so a large step drives it past VDD or below VSS.
     - A shunt capacitor on the preamplifier input X, larger than the sampling capacitor, cuts X's move to about a third of each LD step. The sizing run's first stage keeps X 0.1 V inside either supply at the largest step of the LD range, and the reference bench prints X's range.
     - Built. X stayed between 1.003 V and 1.482 V over the reference bench's 15 runs in the whole run, and a test holds it inside the supplies at tt for seed 1. The check in idscan comes with idscan
   * - 3
     - If STROBE rises on the edge that changes DOUT, a reader that clocks DOUT on STROBE's rising edge has no set-up time.
     - STROBE is high in cycle 11, so DOUT is stable from one cycle before STROBE rises until the end of the next cycle 9.
     - not built yet, listed under ``unbuilt:idseq``

Findings of the first runs
--------------------------

These came from the settle bench on the schematic and the extracted idcore, in the whole run ``signoff run signoff/idtile.toml`` and in ``signoff sim`` runs of the settle bench at each corner.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - Case
     - What the design does
     - Status
   * - 1
     - The hand model tau = (Ron_mux + R_load) x C_node leaves out the selected cell's output resistance, about 220 kOhm at ff_cold, which sits in parallel with the load. The simulated time constant is 0.40 of the model at ff_cold and 0.57 at tt, under the settle_model row's minimum of 0.5 at ff_cold.
     - The design settles faster than the model says, so nothing in the circuit is at fault. The model stays as the plan gives it, and the row stays open with its best figure.
     - open, listed under ``idtile:spec:settle_model``
   * - 2
     - The mux's on-resistance is about 33 kOhm for both levels at tt and 47 kOhm at ff_cold, not a few kilohms, because a minimum-width pfet conducts weakly at the LD level.
     - It is still a third of the load or less, and settling is met with 118.5 ns at worst. Wider switches settled more slowly in the trial under finding 1 of the first review.
     - recorded here
   * - 3
     - At nominal, LD rises about 34 mV during the break-before-make gap, more than the charge-sharing dip.
     - The settle bench measures the largest excursion in either direction, and the hand settling time uses it.
     - handled in the settle bench
   * - 4
     - The kit's res_xhigh_po gives the same resistance at -40 C, 27 C and 125 C in ngspice, so no corner run shows the load's drift with temperature.
     - Nothing in the project can mend the kit's model. The bias generator, which is not built yet, must be judged with this in mind.
     - named here and in the ID core guide

Second review round
-------------------

The plan went through a second round of review after the first landing, on the corrected settling model, the equation models, the runner, the idfront and idbias cells, a faster rate with a recounted budget, and the optimiser. The round's five findings are entered here as the plan gives them, with what covers each. The runner, the equation models, the settle bench's fixes, the optimiser, the comparator's schematic with its benches, its layout and the guard-ring check are built, so findings 10 to 14 are covered.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run that covers it
   * - 10
     - The settle bench takes LD at the end of the bit as the final value. At 5 Mbit/s a bit lasts the specification's 200 ns, so every circuit reports less than 200 ns, even one whose LD is still millivolts from its level after a long hold.
     - high
     - The settle bench holds every address for at least 1 us, whatever the rated rate, takes the final value at the end of that hold, and checks it once against an operating point with the same selects.
     - Built. The settle bench holds every address for 1 us. A copy with 600 fF on LD fails the settling limit, and the end of the hold at address 0 equals an operating point with the same selects. The runs are under Runs of findings 10 and 13 below.
   * - 11
     - At 5 Mbit/s storage lasts 62.5 ns, and with 150 fF of sampling capacitor LD is still several millivolts from its level when storage ends, against the project's 1 mV reference row. The optimiser pushed the rate up and checked no storage recovery.
     - high
     - The rate is no longer fixed. The reference row is a constraint in both stages of the optimiser, so the rate rises only as far as reference_error holds at every corner.
     - Built. The second stage of the sizing run and ``signoff run`` measure reference_error with the reference bench on idcore and its comparator, at the candidate's or the chosen rate (Runs of findings 11 and 12 below).
   * - 12
     - A readout at twice the rate costs 0.71 as much, not half, because the edges a bit stay. At the rate that today's sizes hold, the count with the unit tests and every fault copy's build and extraction comes to about 57 minutes on 2 cores.
     - medium
     - The budget is counted at the rate that the chosen sizes meet, from a measured readout of idcore and every fault copy's build and extraction. The first lever is a readout's largest time step, then the rate.
     - Built. A readout of idcore with the comparator is measured, its largest step chosen against tight runs, and the budget recounted at the chosen rate (Runs of findings 11 and 12 below). The runner's share of the cost is in ``doc/runner.rst``.
   * - 13
     - A corrected settling model turned settle_model from missed to met with no change to the circuit, which amounts to revising a requirement, since the specification names the form (mux Ron plus load R) times node C.
     - medium
     - tau_ratio keeps the specification's form, and the bench prints the fuller form, R_load in parallel with (Ron_mux + r_o), times C_node, beside it as the explanation. The row closes through the sizes or stays open with its analysis and three attempts.
     - Built: the settle bench's post model prints both forms, and the optimiser holds tau_ratio in the specification's form as a constraint. The row closed through the sizes (Runs of findings 11 and 13 below).
   * - 14
     - The comparator has a p-tap ring on VSS and an n-tap ring in n-well on VDD. A check for a closed tap ring that encloses the devices still passes when the p-tap ring is gone.
     - medium
     - The guard-ring check finds each ring by its own implant, well and net, and fails when either is open or missing.
     - Built. ``make guardring`` finds each ring by its own tap, implant and well and by its net, and CI runs it on the built idcomp. Its tests make copies of the generator's GDS without each ring, with a gap in each, with each ring on the other supply and with a device outside the rings, and each fails. The guard_ring_missing fault, which leaves both rings out of the generator, fails it with "guard ring missing" (ID core guide, section "Guard-ring check").

The reviewer also noted that the kit's other res_xhigh_po model, outside the combined library, reads 80.5 kOhm at 27 C against the combined library's 103 kOhm. The corner-crossing study scales every res_xhigh_po of the tile to 0.78 for that reason, as well as to 0.88 and 1.11, and is not run yet (``unbuilt:crossings``).

Runs of the runner
------------------

The runner's figures were compared once with a second simulation, ``signoff sim signoff/idtile.toml level --schematic --corner tt --samples 200``, which runs each sample in a fresh ngspice process with ``.option seed=S``. Its ``ld_v`` and ``idd_ua`` for seeds 1 to 200 equal the runner's re-parsed samples digit for digit. The same run gave LD from 0.557 V to 1.785 V at address 0 over the 200 seeds, with a sigma of 0.25 V.

Runs of findings 10 and 13
--------------------------

Finding 10 is covered by two tests in ``tests/test_settle.py``, run through the runner on the schematic idcore at tt. With 600 fF on LD in place of the 150 fF stand-in and mismatch seed 1, the settle bench gives 330.5 ns at worst, over the specification's 200 ns, so a slow LD fails. In the shipped deck the chain ends at address 0, and LD at the end of that 1 us hold read 1.35187 V, the same to the last printed digit as the level bench's operating point with address 0 selected. The test allows 0.1 mV. In the whole run ``signoff run signoff/idtile.toml`` on the extracted idcore, the settling row is still met with 1 us holds, at 118.5 ns at worst over 5 samples at every corner.

For finding 13, the same whole run printed both forms on the extracted idcore. On the hand sizes, tau_ratio, in the specification's form, read 0.57 to 0.58 at tt, 0.64 to 0.65 at ss_hot and 0.40 at ff_cold. The fuller form, with the cell's output resistance from the equation models (351 kOhm, 500 kOhm and 221 kOhm), read 0.97, 1.00 and 0.81 of the simulated time constant. ``doc/models.rst`` compares both forms of the equation models with the same run.

The post model's check of the measured mux on-resistance was run on ``signoff sim signoff/idtile.toml settle --schematic --samples 5``, 18 runs and 306 steps over the three corners. The measured Ron lay between 0.64 and 1.41 of the equation model's, inside the factor of 3 that the check allows. An earlier form of the check, which took the model's Ron at the cell's drain as the measurement implied it, stopped one step at ff_cold, whose mux drop was 0.46 V. The check now takes each level at the middle of its own drop below LD.

Runs of findings 11 and 13
--------------------------

Finding 11 is covered by ``test_rate_rises_only_as_far_as_the_reference_row_holds`` in ``tests/test_optimise.py``. On the hand sizes, with today's 103 kOhm load and the 150 fF stand-in, the first stage's storage model gives 0.34 mV at 2.5 Mbit/s and 16.9 mV at 5 Mbit/s, so the reference constraint holds at the first rate and fails at the second. The second stage measures the reference error with the storage bench on the schematic at the candidate's own rate. In the sizing run ``anaprint size --seed 7`` of this release (13 minutes on 8 cores, ``doc/report.md``), no point of the second stage met the 1 mV row with the bench margin of 1.2. The run shipped its least-violating point at 2.75 Mbit/s, which read 1.14 mV, against 1.79 mV for the hand sizes at 2.5 Mbit/s on the same bench. The finding below, on the storage bench, says why the rate did not stop lower.

For finding 13, the first stage holds the fuller form's prediction of tau_ratio at 0.625 or more, and the second stage holds the schematic's ratio at 0.6 or more. The chosen sizes widen the mux switches to 0.73 um to 2.49 um and shorten the load to 66 kOhm. In the whole run ``signoff run signoff/idtile.toml`` on their extracted idcore, tau_ratio reads 0.70 to 0.74 at every corner, so ``idtile:spec:settle_model`` is met and left ``signoff/pending``. Settling stays met, at 88.6 ns at worst.

Findings of the sizing run
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - Case
     - What the design does
     - Status
   * - 1
     - The storage bench's error against the levels bench barely depends on the rate. On the chosen sizes at tt, seeds 1 and 2 read 0.84 mV to 1.35 mV at 2.5 Mbit/s and 0.98 mV to 1.00 mV at 2.75 Mbit/s at the worst steps, while the storage model, with the fuller form's resistance, gives 0.03 mV. So the error is not the storage kick's recovery, which the model describes, but a slower residue of LD against its DC level.
     - Nothing was changed to hide it. The reference bench with the comparator now measures the row, against operating points in the same deck, and reads 0.037 mV at worst. The stand-in storage bench is gone from the sizing run.
     - closed for the row, which is met on idcore's schematic. The cause of the stand-in bench's residue is not found
   * - 2
     - The first chosen sizes (lengths and widths on a 0.005 um grid) failed LVS, because Magic's generator draws a 0.285 um gate as 0.29 um. They also failed DRC and then shorted LD to VDD, because the load node's jog to the resistor crossed the resistor's supply wire.
     - The optimiser rounds every size to 0.01 um. The column pitch takes the drawn length. Where the load node lies left of the resistor's, it crosses the supply wire on metal 3, at least 1.5 um long.
     - mended. The chosen sizes pass DRC, LVS and extraction
   * - 3
     - On the sizes chosen before the comparator's landing (0.57 um by 0.22 um cells) the equation model's LD level is 1.414 V at tt against 1.336 V on the level bench, while on the hand sizes the two agree within 13 mV. On the shipped 0.69 um by 0.21 um cells they agree within 43 mV at every corner.
     - The test stays in as an expected failure on a copy of the earlier sizes, ``tests/cases/sizes_chosen_before.yaml``, and a second test holds the shipped sizes.
     - open, listed as ``tests:equations:ld_level_chosen``
   * - 4
     - NSGA-II's front reached 1.16 times the hypervolume of a random search with the same 960 trials and seed, in one run. An earlier run, before the sizes were put on the 0.01 um grid, read 0.985, so at this budget the gain was small and not settled. With the comparator's six variables added, 15 in all, the random search of the sizing run of this landing found no feasible point inside the reference box in 960 trials, while NSGA-II found 115 feasible points and a front of 10.
     - Recorded in ``doc/report.md``.
     - recorded
   * - 5
     - The mux_quarter_width fault still cannot be simulated. On the sizes of this landing a quarter of the 1.07 um row nfet is 0.27 um, below the kit's minimum width, so the netlist writer refuses the patched sizes. Four times the chosen column and row pfets lies outside the design file's 5 um bound, so the plan's second attempt cannot be run on these sizes.
     - The fault stays listed with the refused build as its record.
     - open, listed under ``idtile:faults:mux_quarter_width``

Runs of findings 11 and 12
--------------------------

Finding 11 is covered in both stages of the sizing run. The first stage's storage model now takes the comparator's own capacitors, the sampling capacitor from LD and the shunt on the preamplifier input, and ``test_rate_rises_only_as_far_as_the_reference_row_holds`` gives the comparator the finding's 150 fF and 20 fF: the model then holds at 2.5 Mbit/s and fails at 5 Mbit/s. The second stage runs the reference bench on idcore at the candidate's rate with 5 mismatch samples at every corner. The sizing run ``anaprint size --seed 7`` of this landing chose 4.95 Mbit/s with a 50.8 fF sampling capacitor and a coupling of 0.345, where the second stage read 0.037 mV at worst. In the whole run ``signoff run signoff/idtile.toml`` on the shipped sizes, the reference bench reads 0.037 mV at worst over 5 samples at each corner, against the project's 1 mV row, and the kickback reads 0.139 mV at worst against its 1 mV stretch row. Both are met on idcore's schematic and stay listed until idcore is laid out.

For finding 12, one 64-bit readout of idcore's schematic, ``benches/scan.sp`` at 4.95 Mbit/s (13.1 us of simulated time) at tt with mismatch seed 1, took 24.0 s and 25.7 s of wall time in two runs of ``ngspice -b`` on one core of an otherwise idle machine, with the runner's ``.spiceinit``. The largest time step was chosen once against tighter runs of the same deck. At 0.2, 0.5, 1 and 5 ns the readout gave the same 64 bits as at 2 ns, and the 0.2 ns run took 99.9 s on a loaded machine, so the scan bench keeps 2 ns. The reference bench gave the same worst reference error, 0.007 mV, at 0.2, 0.5 and 1 ns, and kickback within 1% (0.110 mV to 0.111 mV), while 2 ns read 0.126 mV of kickback and 5 ns 0.164 mV, so the reference bench keeps 1 ns. These runs were made outside the repository on decks that ``anaprint bench`` writes, with the kit's header for seed 1.

The budget was counted at the chosen rate from that readout. ``.ci/run`` on a clean clone of this landing, run under ``taskset -c 0,1`` so that it had 2 cores, took 450 s, of which the unit tests took 134 s and the sign-off's spec group 276 s. The parts still to come add 60 idscan readouts and 60 cap_shorted readouts of idcore, 50 core-minutes at 25 s each, and 3 readouts of the tile at the plan's 90 s, 4.5 core-minutes, or about 27 minutes on 2 cores. That puts CI at about 35 minutes on 2 cores, and at about 43 minutes if the extracted idcore's readout costs 1.3 times the schematic's, against the 60-minute limit. The extracted readout is measured when idcore is laid out.

The shorted sampling capacitor
------------------------------

A copy of idcore's schematic with the sampling capacitor replaced by a short from LD to the preamplifier input ran the scan bench for mismatch seed 1 at the three corners, at the shipped sizes. Its tt ID held 22 ones in 64 bits, so about a third of that seed's levels lay above the preamplifier's trip point. Against its own tt ID, the shorted copy flipped 2 bits (3.1%) at ss_hot and 1 bit (1.6%) at ff_cold, under the specification's 8%, while the intact copy flipped none. For this seed the cap_shorted fault would therefore pass the bit_flips row. Its tt ID differed from the intact copy's tt ID in 21 bits.

The cap_shorted fault of ``signoff/idtile.toml`` now joins the two plates with a 1 ohm resistor in the netlist generator of the fault's copy, and the ID scan judges it over seeds 1 to 20 of the design file. In the run ``signoff run signoff/idtile.toml --only faults`` of the ID scan's landing, the copy flipped 5 bits at ss_hot and 10 at ff_cold, at worst 2 bits of one seed (3.1%), with no misread and a least distance of 21 bits. The ideal comparisons of its own levels flipped 5 and 9 bits. The intact design in the same landing flipped 1 bit at each corner. The bit_flips row therefore does not catch the fault. With the plates joined, storage pulls LD itself toward VREF through the storage switch, LD ends storage between 1.07 V and 1.44 V in the three of its readouts whose levels were read, and each bit compares the cell's level with that blend. This still gives an ID from the cells' mismatch that holds over the corners. The design is not changed to make the fault fail, and the fault stays under ``idtile:faults`` with this run as its reason.

With the comparator laid out, the fault's patch also joins the plates in the layout generator, with a metal 4 strap from the sampling capacitor's top plate to its bottom plate's contact, and the fault's build now remakes the layout. A Magic extraction of the patched copy's idcomp showed the capacitor with both terminals on LD. The ID scan still runs on idcore's schematic, so the layout part takes effect once idcore's extraction is simulated.

On the shipped sizes of the search repair, at 10 Mbit/s with VREF at 1.385 V, the whole run ``signoff run signoff/idtile.toml`` caught the fault. Its copy read 17.2% of flips at worst at ss_hot on idcore's schematic, 8 of its 18 values over the specification's 8%, against 1.56% for the intact design in the same run. The design was not changed to make the fault fail. The search chose the sizes for speed, current and area, and the fault's row under ``idtile:faults`` left the open items. The bit_flips row itself stays held to idcore's schematic until idcore is laid out.

Findings of the comparator's landing
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - Case
     - What the design does
     - Status
   * - 1
     - In the comparator's first trial the latch compared the preamplifier output OUT, a high-impedance node, with VREF. The latch's kick into OUT when it fired gave an offset of about 300 mV at OUT, and an 18-bit transient at tt latched steps of -13 mV and -23 mV wrongly.
     - OUT and the latch's VREF input each carry a 4 um square cap_mim_m3_1, so that the kick is small and alike on both inputs.
     - mended. Every step over 10 mV latched right in the reference bench's runs, and a test holds that at tt for seed 1
   * - 2
     - On a mismatch sample of the extracted idfront the settle bench's mux on-resistance read 21.3 kOhm against 6.9 kOhm from an operating point, and the post model's plausibility check stopped the run. The bench took the load current as the supply current at the hold's last time point, where a source's current rings under trapezoidal integration: 5.9 uA there against 9.2 uA averaged.
     - The settle bench averages the supply current over the last 100 ns of each hold (load_a). The plausibility check is unchanged.
     - mended. ``test_end_of_hold_equals_the_operating_point`` holds the averaged current to the level bench's operating point within 0.5%
   * - 3
     - The equation model's current of the bias generator's reference nfet is low at its drain voltage, which equals the gate bias. For the shipped 0.778 V the model's reference resistor is 25.2 um, against 21.22 um from the simulated current.
     - The sizing run sizes the reference resistor from an operating point of the reference nfet at tt (``benches/diode.sp``). Operating points of idbias alone then give VG of 0.778 V, 0.771 V and 0.781 V at tt, ss_hot and ff_cold.
     - mended in the sizing run. The model's error itself stays
   * - 4
     - The storage switch's residual offset, 1.35 mV on the preamplifier input at tt, is 3.9 mV referred to LD through the coupling of 0.345, as it raises X as a rise of LD would. A fall of LD smaller than that latches as a rise.
     - The sizing run's first stage holds the offset referred to LD under 5 mV, half the 10 mV that every latched bit must resolve. The offset is the same at every corner within 0.3 mV, so it moves no bit between corners by itself.
     - recorded. The flip rate comes with idscan
   * - 5
     - The reference bench's fitted recovery time constant, 1.2 ns to 10.4 ns, is often faster than the storage hand model's 8.1 ns, because the kick's recovery mixes the preamplifier's own settling of X with the load's time constant.
     - The bench prints both, and no row uses the fit.
     - recorded
   * - 6
     - On the comparator's first sizes, runs of the scan and reference decks at a largest step of 0.2 ns, made without the runner's ``ngbehavior=hsa`` setting, stopped with a time step too small at 4.34 us. The same decks on the shipped sizes with the runner's settings ran through.
     - The benches keep 1 ns and 2 ns, which ran through in every run of this landing.
     - recorded

Third review round
------------------

The plan went through a third round of review after the comparator's landing, on the comparator's resolution. The ID study on mismatch samples that no sizing run used had shown that every flip between corners came from the comparator, and the plan added a threshold bench with mismatch, a hand model of the decision threshold, a project row on it, and misreads and ideal-comparison flips in idscan. The round's three findings are entered here as the plan gives them, with what covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run that covers it
   * - 15
     - The plan divided the storage residue between the latch's inputs by the coupling k alone, and its remedy left the threshold out of limits. With the preamplifier's gain of 38 to 57 at the latch instant, the residue is a small part. The storage switch's charge puts the nominal threshold at -5 mV at every corner, and the latch's own offset adds 4 to 5 mV of sigma at LD.
     - high
     - The hand model is V_th = (V_res + (V_latch + e_az) / A) / k. The fix is the comparator's, chosen with the model: cancel the switch's charge, raise the gain ahead of the latch or store the latch's offset, and remove the latch's memory.
     - Built. The threshold bench, ``benches/threshold.sp``, runs at every corner over 5 samples against the project's threshold_mv row, and its post model prints the hand model beside it. The comparator now stores its reference input and its output as well as X, and buffers the latch's outputs (Runs of findings 15 and 16 below). The model is held against the bench in ``doc/models.rst``.
   * - 16
     - A threshold bench with LD stepped from an ideal source at three levels does not measure the readout's threshold, because the latch remembers its previous decision, and its samples are never idscan's samples, because the draw order differs.
     - medium
     - The bench drives LD through idfront's Thevenin equivalent, precedes each trial by a 300 mV rise and then by a fall, and reports the worse edge and the band between them, at one level. idbias and idcomp come ahead of idfront in idcore's schematic.
     - Built. ``tests/test_threshold.py`` runs the deck's bisection on an ideal comparator with a known threshold after each edge, and ``test_core_draws_the_bias_generator_and_comparator_first`` holds the draw order. Misreading samples of the old comparator were taken to the threshold bench with the same seed (Runs of findings 15 and 16 below).
   * - 17
     - Operating points for the misreads in idscan and a threshold bench at three levels pushed the CI budget past its margin.
     - medium
     - idscan takes its levels from the same transient, the threshold bench uses one level, and idscan lands with its readout's largest step chosen against a tight run.
     - Partly built. The scan deck prints LD just before each latch and at the end of the storage before from the same transient, and ``anaprint idscan`` counts misreads from them. The threshold bench runs at one level, and its cost in CI is under Runs of findings 15 and 16 below. idscan as a sign-off bench, its largest step and CI's wall time with it come with the ID scan bench (``unbuilt:benches``).

Runs of findings 15 and 16
--------------------------

The review's split of the old comparator's threshold was checked first with the threshold bench, on the comparator of the previous landing with idbias and idcomp drawn ahead of idfront. Nominally at tt the threshold read -6.1 mV after a rise and -3.9 mV after a fall, so the storage switch's charge put the mean near the review's -5 mV, and the latch's memory added about 2 mV. Over seeds 1 to 5 and 16 the thresholds ran from -10.5 mV to 11.1 mV at the three corners, and the memory from 0.7 mV to 3.7 mV, so the mismatch of the latch and the preamplifier's stored offset spread the threshold by several millivolts either way. The offset bench gave 1.35 mV of charge on X at tt, 3.9 mV at LD through the coupling of 0.345.

A first new comparator stored X, XR and OUTR and buffered the latch, but kept the old latch's 0.42 um by 0.15 um input pair. Nominally its threshold read 0.13 mV at tt, 1.13 mV at ss_hot and 0.13 mV at ff_cold, with no memory above 0.01 mV, so the charge and the memory were gone, while over seeds 1 to 5 the latch's offset still spread it from -8.7 mV to 12.4 mV. A 2 um by 1 um input pair cut that to -2.2 mV to 1.7 mV at tt. With a 3.6 um by 0.9 um input pair and X still on OUT's side of the preamplifier, the threshold was inside 2.7 mV at every corner, but the reference bench's kickback rose to 4.1 mV at ff_cold, against 0.14 mV before, because the latch's larger gate kicked OUT, and OUT reached LD through the pair's gate-drain capacitance, X and C_s. Smaller input pairs kicked less (1.39 mV at 1.5 um by 0.5 um, 0.88 mV at 1.0 um by 0.5 um, 0.19 mV at 0.42 um by 0.15 um, seed 1 at ff_cold) while their threshold grew, so the comparator now stores X from VREF and closes the preamplifier's loop on XR, which puts X on the mirror's diode side, away from OUT. With a 1.0 um by 0.4 um input pair that arrangement read 0.15 mV to 0.35 mV of kickback over seeds 1 to 5 at tt and ff_cold, against 0.60 mV to 1.22 mV with X on OUT's side. These runs were made with the runner on cell netlists that ``anaprint.netlist.write`` wrote from variants of the sizes, outside the repository.

The sizing run ``anaprint size --seed 7`` of this landing then ran with the threshold model in its first stage and the threshold bench in its second, and chose its start point, ``designs/idtile/start_sizes.yaml``, with the 1.0 um by 0.4 um input pair. In its second stage one sample at ff_cold read 4.7 mV, and a look at that sample showed the mirror's diode at 0.64 V, which left the pair's X side with 35 mV across it, out of saturation, and the preamplifier's gain at the latch instant at about 19 against 35 at tt. The mirror was widened from 1.0 um to 4.0 um in the hand sizes, which brought that sample to 0.4 mV, and the sizing run was run again. That run is the one shipped. In its first stage only the start point met every constraint in 960 trials, so its random search reached the same hypervolume, and its second stage chose the start point again (``doc/report.md``). The search on the equation models finds no feasible point of its own with the threshold constraint, which is recorded here and not mended.

The table compares the two comparators over seeds 1 to 20 at the three corners, each on idcore's schematic with idbias and idcomp drawn first, from ``anaprint idscan``, which runs the scan deck through the runner and reads LD just before each latch and at the end of the storage before from the same transient. A misread is a step larger than 10 mV whose bit has the wrong sign. A flip is a bit that differs from the tt ID of the same seed. An ideal flip is one that the signs of the same steps give, and a flip that both give is put down to the front.

.. list-table::
   :header-rows: 1

   * - Figure
     - Comparator of the previous landing
     - Comparator of this landing
   * - misreads, at tt, ss_hot and ff_cold
     - 0, 0 and 0
     - 0, 0 and 0
   * - flips between tt and ss_hot, worst seed
     - 3, 1 bit
     - 0
   * - flips between tt and ff_cold, worst seed
     - 6, 2 bits
     - 2, 1 bit
   * - of those, also given by the ideal comparisons
     - 0 and 0
     - 0
   * - ideal flips between tt and ss_hot, and tt and ff_cold
     - 1 and 0
     - 1 and 2
   * - least pairwise Hamming distance at each corner
     - 21
     - 22
   * - threshold_mv, worst over seeds 1 to 5 at the three corners
     - 11.1 mV
     - -1.69 mV (the whole run ``signoff run signoff/idtile.toml``)
   * - supply current of idcore in the reference bench over the samples
     - 28.6 uA to 39.1 uA
     - 29.4 uA to 45.6 uA
   * - area of idcore in the equation models
     - 4305 um2
     - 4405 um2

So every flip of either comparator came from the comparator, none from the front, and the new comparator cut them from 9 to 2. Neither misread over these seeds, as the new draw order gives the old comparator other samples than the review's. Seeds 21 to 60 at tt, run the same way on the old comparator, misread at seeds 23, 24, 37 and 46, the last with eight steps of -17 mV to -67 mV latched as rises.

Three of those misreading seeds were taken to the threshold bench with the same seed at tt, as a second simulation of the threshold. Each misread followed a decision of 1, so the threshold after a rise applies.

.. list-table::
   :header-rows: 1

   * - Seed
     - Bit and step that misread in the readout
     - Threshold after a rise
     - Threshold after a fall
   * - 23
     - bit 38, -13.39 mV latched as 1
     - -17.0 mV
     - -13.9 mV
   * - 24
     - bit 51, -10.89 mV latched as 1
     - -12.4 mV
     - -8.9 mV
   * - 37
     - bit 15, -14.47 mV latched as 1
     - -15.3 mV
     - -12.4 mV

Each misread step lies above the threshold after a rise, where the bench says that it reads as a rise. Seed 46 read -90.6 mV after a rise and -40.1 mV after a fall on a copy of the bench with a span of plus or minus 128 mV. These bench runs and the old comparator's readouts were made with the runner outside the repository, on the previous landing's cells with the new draw order.

Fourth review round
-------------------

The plan went through a fourth round of review after the landing of the comparator that stores OUTR, on the comparator's headroom. An ID study on samples that no design run used had traced every remaining flip to the preamplifier leaving saturation at cold, and the plan added the preamplifier's input window, a headroom bench and row, a VREF without a cell's mismatch, a first stage that must search, and a recounted budget. The round's six findings are entered here as the plan gives them, with what covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run that covers it
   * - 18
     - On samples that no design run used, a +13.2 mV step latched as a fall at ff_cold. In that sample's storage the pair's device on the mirror side had 26 mV across it against a VDSAT of 89 mV, so the preamplifier's gain fell to about 5. VREF, from two replicas of a cell, spread from 1.07 V to 1.46 V at tt, and put that device in triode on 26 of 200 samples at ff_cold and more at the cold crossings.
     - high
     - Every device that must be saturated stays 50 mV above its VDSAT for every sample, VREF comes from a branch of small sigma inside the window, and a headroom bench, a row and a window model join the sizing run.
     - Built. The headroom bench and the project's headroom_mv row, 50 samples at every corner, and the study over 200 samples at the corners and the crossings in the ID core guide, section Headroom, which gives the figures before and after. VREF now comes from a divider of 11 equal res_xhigh_po units.
   * - 19
     - A lower VREF breaks the pfet storage switches: at VREF = 1.03 V the threshold bench at ss and -40 C read -34.5 mV after a fall, and at ss, -40 C and 1.62 V little room was left between the switches' floor and the window's top.
     - high
     - The lower VREF is dropped. A pfet_01v8_lvt mirror raises the window's top, the window model carries the switches' floor, and the crossing study runs the threshold bench with both edges at ss and -40 C at 1.8 V and 1.62 V.
     - Built. ``equations.window`` gives the storage switch's overdrive at VREF - 3 sigma, which the first stage holds at 1.5 times 0.1 V at every corner and crossing, and ``test_floor_constraint_just_past_its_margin`` holds the constraint just either side. The threshold bench at both crossings reads -1.34 mV at worst over 5 samples, with a memory of 0.65 mV at most (ID core guide, section Headroom).
   * - 20
     - The headroom row could not run on the extracted idcore, because its bench read VDS and VDSAT through device probes, which signoff renumbers on an extraction.
     - high
     - VDS comes from net voltages, against VDSAT of the same device from a nominal schematic run at the same corner.
     - Built, and run on the schematic only so far. ``test_headroom_deck_reads_only_net_voltages`` holds the deck free of device probes, and ``designs/idtile/vdsat.yaml`` keeps the VDSAT with the hash of the netlist that it was made on. The bench on the extracted idcore comes with idcore's layout, and the row stays listed as ``idtile:spec:headroom_mv`` until then.
   * - 21
     - The CI budget does not close at the plan's 35 s a readout: measured on the schematic, a readout took 63 s, the threshold bench 30 s a sample, the settle bench 26 s a run and the reference bench 20.5 s, so CI on 2 cores came to about 64 minutes at 35 s a readout and more above it.
     - high
     - One readout of the extracted idcore must cost 25 s of CPU or less, and the budget is recounted with the measured costs.
     - Not built in this landing. The readout's cost is the subject of its own repair, which comes before the ID scan bench. The headroom bench's cost on CI is in Runs of findings 18 to 23 below.
   * - 22
     - The layout rule put X, XR, OUT and OUTR on metal 1 or 2 under no digital wire, but a MIM's top plate contacts only metal 4, and one metal 5 line across X's plate moves X by about 12 mV on an edge.
     - medium
     - The four nets reach their plates on metal 4 with the same routing on both sides, and no digital wire runs on metal 3 to 5 over any MIM of idcomp.
     - Built in idcomp's layout. X, XR, OUT and OUTR reach their top plates on metal 4, X and XR are routed as mirror images (``test_comparator_inputs_are_routed_as_mirror_images``), and no metal 3 or metal 5 of the top cell, nor any metal 4 but the capacitors' own pins, lies over a MIM (``test_no_wire_crosses_a_capacitor``). The threshold bench on a stand-in of idcore with the extracted idcomp read +1.1 mV nominal at tt against -1.3 mV on the schematic (ID core guide, section "Extracted comparator in the threshold and offset benches"). The row is met or listed on idcore's extraction in the next part.
   * - 23
     - The first stage had no feasible region once the window joined it: the VREF branch had no area variables, the mirror's size was no variable, and the models were fitted at the three 1.8 V corners only.
     - medium
     - Device types are chosen by hand before the sizing run, the VREF branch and the mirror get variables, and the models are fitted at the crossings too.
     - Built. The sizing report, ``doc/report.md``, counts 197 feasible points found by the search and 5 of them on the front of 6. Runs of findings 18 to 23 below say which models were mended.

Runs of findings 18 to 23
~~~~~~~~~~~~~~~~~~~~~~~~~

The repair chose the device types by hand first. A DC sweep of the old preamplifier alone, with X at VREF in unity feedback, put the top of its input window at 1.15 V to 1.18 V at ss and ff, -40 C and 1.62 V with the 4.0 um by 0.5 um pfet_01v8 mirror. With a pfet_01v8_lvt mirror of the same size the pair stayed saturated up to 1.7 V, the end of the sweep, at every corner and crossing, and the storage switch's on-resistance at VREF = 1.18 V was 38 kOhm at ss, -40 C and 1.62 V. VREF then came from a divider, whose ratio puts it at 1.309 V at 1.8 V and 1.178 V at 1.62 V. These sweeps were made outside the repository on the kit's models with the runner's settings.

The first stage found no feasible point in its first trials on the new comparator, and each constraint was checked against its bench.

- The residual offset and the threshold models took the storage switch at the level of LD, while the switch passes VREF. Where a trial's LD lay near VDD or near VSS, the switch model stopped the trial, 264 of 384 random trials in one count. The models now take VREF.
- The preamplifier's gain took the mirror's output conductance equal to the pair's. For the lvt mirror that read 43 against 27 in an open-loop simulation at 0.5 um, and the EKV fit's own conductance read 32 against 56 at 1.0 um. The fit now reads each device's output slope from the sweep, and the model gives 56.3 against the simulation's 56.4 at 1.0 um (the equation models guide, section Preamplifier input window).
- The input-range constraint holds X 0.1 V inside the supplies at the largest step of the LD range. With VREF at 1.309 V, which the floor asks for, the start point's X reached 1.705 V at the top of that step in the model, 5 mV too high, so the start point's shunt grew from 2.7 um to 3.0 um, which lowers the coupling from 0.64 to 0.61. The search finds points of its own that hold the constraint, and the limit is unchanged.
- The divider's bounds first allowed units of up to 40 um, 1 to 8 of them above VREF and 1 to 16 below, where most trials left X too slow to return to VREF in storage or put VREF outside the window. They are now 2 um to 10 um, 1 to 4 units above VREF and 3 to 16 below, which holds every ratio from 0.43 to 0.94. The latch's cross-coupled devices, whose mismatch sets most of the threshold's sigma and where the start point sat on the bound of 2.0 um, may now reach 4.0 um.
- The first stage ran 960 trials, after about 800 of which the search found its first feasible points. It now runs 1920.

The sizing run ``anaprint size --seed 7`` of this landing then found 198 points that meet every constraint in its first stage, 197 of them by the search, and its front holds 6 points, 5 found by the search. Its second stage ran the headroom bench over 20 samples at every corner beside the other benches, and chose the start point again at 4.95 Mbit/s, since the search's points on the front stay at 2.58 Mbit/s (``doc/report.md``).

In the whole run ``signoff run signoff/idtile.toml`` on 8 cores, 2.7 minutes of wall time, the headroom row reads 262.1 mV at worst over 50 samples at each corner, the threshold row -2.59 mV, the reference row 0.149 mV and the offset_model row 1.77 to 1.91, while settling (87.4 ns) and settle_model (0.755) are unchanged, as idfront did not change. The headroom bench alone, ``signoff sim signoff/idtile.toml headroom --samples 50 -j 2``, took 98 s of wall time and 3.1 minutes of CPU for its 150 samples with their post model.

The ID study and the crossings before and after the repair are in the ID core guide, section Headroom.

Fifth review round
------------------

The plan went through a fifth round of review after the headroom, readout-cost and comparator-layout landings, on the extraction, the sequencer's layout, the tile and the views. The sizing run's search had to find its own design from a cold start on vectorised equation models, idcore was to be signed off on an R-C extraction of the project's own, the project's cells were to be drawn on the unithd site with OpenROAD placing and routing the sequencer, the tile top and the views were described, the crossings study was to take signoff's own passive corners, and the budget was counted again for the extracted tile. The round's five findings are entered here as the plan gives them, with what covers each. Of the parts that they concern, only the sizing run's search is built in this landing, so findings 24, 26, 27 and 28 name the rows of ``signoff/pending`` that carry them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run that covers it
   * - 24
     - The tile-level DOUT check could never fail. The readout bench ran nominally, so every cell, switch and load was alike and no LD step reached 10 mV, and dout_errors would read 0 for any tile, a stuck DOUT included.
     - high
     - dout_errors runs on 2 mismatch samples at every corner, the locked rate and current rows stay nominal, and the behavioural Verilog view is held to the DOUT and STROBE of those runs with the ID taken from their LD steps.
     - Not built yet. The readout bench and its checker come with the sequencer and the tile, and ``unbuilt:benches`` carries the row until then. The checker's case with a stuck DOUT, which must count every judged step, comes with it.
   * - 25
     - The CI count did not add up: the extracted readout's cost already held the scan deck's new settings, which the plan listed again as a lever, and the R-C extraction, OpenROAD, fill, density DRC, the sequencer bench and the fault copies' builds were missing. Counted again, CI is about 30 minutes on 8 cores and about 90 minutes on 2 cores.
     - high
     - The budget table is counted again with every step, the specification's 60 minutes hold on the machine that runs CI, and the 2-core count is written beside it at every landing with the levers not yet counted.
     - CI's wall time on a clean clone, on the machine and under ``taskset -c 0,1``, at every landing. This landing's times are in Runs of findings 24 to 28 below. One lever of the list, the unit tests' sizing fixture on the vectorised models, is built.
   * - 26
     - The rule for the project's extraction could never choose it, since even the capacitance-only extraction misses a 25 s readout, and the fallback to idcomp alone never reaches the benches, which run on idcore's flat extraction. Magic's extresist tolerance and threshold hardly change the count of resistors, which the supplies dominate.
     - medium
     - The extraction keeps resistance on the analog signal nets, named by labels through extresist include, and none on the supplies, selects and phases. The set of nets is chosen for accuracy against signoff's full "rc" extraction. The idcomp fallback is dropped.
     - Not built yet. idcore is not laid out whole, and its rows stay held to its schematic under their own rows of ``signoff/pending``, such as ``idtile:spec:threshold_mv``.
   * - 27
     - The crossings study missed the plan's own worst cases, the cold crossings at 1.62 V, and the post models took only process, supply and temperature, so a passive corner would be modelled with typical resistors.
     - medium
     - The study takes the design file's four crossings and the two passive ones, and the fit, the post models and the ID scan take process, supply, temperature, resistors and capacitors from signoff's environment.
     - Not built yet. ``unbuilt:crossings`` names what has not run. The sizing run's window and floor constraints hold at the design file's four crossings (``test_array_models_equal_the_scalar_models`` compares both paths there).
   * - 28
     - The idcore benches' edges would not follow the real sequencer, since they took tt's rise and fall times at every corner, nothing held the committed edges to the measurement, and a 5 ns tolerance on the edge times allows a storage window 5 ns short.
     - medium
     - Each corner takes its own measured rise and fall times, a test holds the committed edges to the readout bench's latest measurement, and the window lengths are held within 1 ns.
     - Not built yet. The sequencer and the readout bench that measure the edges are listed under ``unbuilt:idseq`` and ``unbuilt:benches``.

The reviewer also found the sizing run over its budget, 300 core-minutes against 160, so the second stage's counts are fixed in the design file to fit and the cold run and the random search take the first stage only. Runs of findings 24 to 28 below give this landing's sizing run against that budget.

Runs of findings 24 to 28
~~~~~~~~~~~~~~~~~~~~~~~~~

The sizing run ``anaprint size --seed 7`` of this landing took 903 s of wall time, 15.0 minutes, with 8 workers on this machine, against the budget of 20 minutes on 8 cores and about 50 minutes with 6 workers after the headroom repair. Its three first stages, warm, cold and the cold random search, took about 8.5 minutes together, each a Sobol sample of 32768 points, 32 SLSQP runs, 6400 trials and SLSQP's polish of the front. The second stage ran its 3 points of the front and the hand sizes side by side, each with a quarter of the workers, on decks whose steps were chosen again for 10 Mbit/s, and with the headroom bench at the crossings as well as the corners. At those steps one evaluation's settle bench alone costs about 12 core-minutes over 5 samples, so the design file now takes 2 settle samples in the second stage and gives Nelder-Mead no evaluation. A run with 5 samples and 3 evaluations was still in its second stage after 25 minutes and was stopped. Four earlier runs of the same landing, on the coarser decks and before the preamplifier's storage model or the headroom bench at the crossings, took 16.7, 18.1, 16.1 and 19.9 minutes, the last while a tolerance study took 4 of the cores. The last of them chose the same sizes as the run that ships.

The cold first stage of that run reached 10 Mbit/s with 26.1 uA and 4,908 um2 on the equation models, against the start point's 4.95 Mbit/s, 23.8 uA and 6,328 um2 on the same models, so it meets the plan's target of the start point's rate with current and area no more than 10% above. The cold first stage alone on the same design file, through ``optimise.first_stage``, reached 10 Mbit/s with 22.6 uA and 5,559 um2 for seed 11. For seed 23 its fastest point reached 9.82 Mbit/s with 32.4 uA, and its fastest point inside the 10% reached 8.51 Mbit/s with 19.0 uA and 5,580 um2. The cold random search of seed 7, the same stage with Optuna's random sampler in place of NSGA-II, reached the same fastest point, which SLSQP had found before either sampler ran, and the NSGA-II run's hypervolume was 1.06 times the random search's.

Three causes kept the first sizing runs of this landing from a design that the benches accept, and each was mended in the models or the second stage, with the bench held against it. The preamplifier of the fast points could not store OUT within the storage window, which the new output storage model covers (the equation models guide, section Preamplifier in storage). The second stage divided the schematic's tau by a node with the extraction's wiring term (the same guide, section Against ngspice). The window model gave the first 10 Mbit/s sizes 100.3 mV at ff, 125 C and 1.62 V where 68 of 200 samples fell under the headroom row's 50 mV, so the first stage now holds three times the row and the second stage runs the headroom bench at the crossings (the same guide, section Preamplifier input window). The shipped sizes' study over seeds 2001 to 2200 reads 102.2 mV at worst, at that crossing.

The unit tests' sizing fixture, which sizes a small design three times with a first stage and one point of the second stage, took 65.3 s on 8 cores before this landing, from ``pytest tests/test_optimise.py --durations=5`` on a clean checkout. On the vectorised models it takes 54.2 s on 8 cores from the same command, with no crossing and the settle and reference decks' steps of 4.95 Mbit/s in its small design, since it holds the run's repeatability and files rather than its figures.

``.ci/run`` on a clean clone of this landing, with an empty HOME, took 1138 s, or 19.0 minutes, on the machine's 8 cores and 2601 s, or 43.4 minutes, under ``taskset -c 0,1``. The runner guide, section Budget of a sign-off run, splits both and gives each deck's cost at 10 Mbit/s.

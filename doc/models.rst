Equation models
===============

The equation models give the ID core's figures from the sizes and the corner without a simulation, so that the optimiser's first stage can try thousands of points. They live in ``anaprint/equations.py`` and stand on a device fit, ``designs/idtile/fit.yaml``, which the runner makes from DC sweeps of the kit's devices at every corner and crossing of the design file. This page says what each model computes, how the fit is made, and how the models compare with ngspice.

The models
----------

.. list-table::
   :header-rows: 1

   * - Function
     - Figure
     - From
   * - ``cell_current``, ``cell_gm``, ``cell_ro``
     - the cell's drain current, its gm and its output resistance against VG, VD, W and L, with an optional threshold shift
     - an EKV-style current with DIBL, channel-length modulation and mobility degradation, its parameters interpolated over the fit's grid of widths and lengths
   * - ``switch_conductance``, ``mux_resistance``
     - the on-resistance of both mux levels in series, each level taken at the middle of its own drop
     - the fit's table of each switch's on-conductance per um of width against its channel voltage
   * - ``load_resistance``
     - the res_xhigh_po load
     - the kit's sheet resistance, head resistance and width terms
   * - ``operating_point``
     - the cell's drain voltage, its current and the LD level
     - the cell, mux and load models, solved together
   * - ``sigma_vth``
     - the cell's threshold sigma
     - the kit's mismatch coefficient for nfet_01v8 and the length, width and area terms of its model
   * - ``sigma_ld``, ``sigma_delta_v``, ``sigma_delta_v_hand``
     - the sigma of LD over the cells, sqrt(2) times it for the step between two cells, and the plan's hand form sqrt(2) x gm x R_load x sigma(Vth) of one step
     - the operating point over a 24-point Gauss-Hermite rule in the threshold shift, which keeps the clipping of LD near VDD and in the cell's triode region
   * - ``node_capacitance``
     - C_node, the capacitance on LD and on the selected path
     - the kit's junction, overlap and channel coefficients for every switch on the path, with the drawn diffusions, the load's end, the sampling capacitor and a wiring term per um of the array's width from the first extraction
   * - ``tau_specification``, ``tau_fuller``, ``settling_time``
     - the settling time constant in the specification's form and in the fuller form, and the time to 1 mV
     - the hand models of the plan
   * - ``storage``
     - tau_store, the storage kick and the distance of LD from its level when storage ends
     - tau_store = R_load x (C_s + C_LD), and the kick, the previous step times the coupling times C_s / (C_s + C_LD)
   * - ``supply_current``, ``energy_per_bit``
     - the supply current and the energy of a bit
     - the cell, preamplifier and bias currents, plus C x VDD x f of the sequencer
   * - ``area``
     - the drawn idfront's width, height and area
     - the layout generators' column pitch and the extents that Magic draws around it

The comparator's and the bias generator's models have a section of their own, Comparator and bias generator, below.

Making the fit
--------------

The device deck ``benches/devices.sp`` is generated from the design file's bounds. Its first DC sweep takes 16 nfet_01v8 cell devices, a 4 by 4 grid from 0.42 um to 1.0 um wide and 0.15 um to 0.5 um long, over gate voltages of 0.3 V to 1.3 V at drain voltages of 0.1 V to 1.7 V. Its second sweep takes 12 nfet and 12 pfet switches, fully on, 0.42 um to 5 um wide and 0.15 um to 0.5 um long, with 5 mV across them at channel voltages of 0 V to 1.75 V. Its third sweep takes 9 pfet_01v8_lvt devices, the preamplifier mirror's grid of 0.42 um to 8 um wide and 0.35 um to 1.0 um long, over source-gate voltages of 0.1 V to 1.1 V at source-drain voltages of 0.1 V to 1.7 V. Its fourth takes one nfet of 1.0 um at each cell length, with its drain at 1.6 V and its body on ground, over gate-source voltages of 0.5 V to 1.1 V with its source from 0 V to 0.8 V. The cell devices have their source and body on ground, and the mirror devices on a fixed 1.8 V. Each device sits behind a sense source of its own, and for each point of a sweep the deck prints the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - cell_vg, cell_vd
     - the gate and drain voltage of the first sweep
   * - cell_0 to cell_15
     - the drain current of each cell device, in A, numbered along the lengths of each width in turn
   * - switch_v
     - the channel voltage of the second sweep
   * - switch_n0 to switch_n11, switch_p0 to switch_p11
     - the current through each nfet and pfet switch, in A, numbered the same way
   * - mirror_vsg, mirror_vsd
     - the source-gate and source-drain voltage of the third sweep
   * - mirror_0 to mirror_8
     - the drain current of each mirror device, in A, numbered the same way
   * - body_vgs, body_vs
     - the gate-source voltage and the source voltage of the fourth sweep
   * - body_0 to body_3
     - the drain current of each body-effect device, in A, from the shortest to the longest

The deck prints no error line of its own, so a run of it fails only on the errors that the ngspice runner guide lists in its section Errors. To make the fit again, run:

.. code-block:: console

   $ .venv/bin/anaprint bench devices
   $ .venv/bin/anaprint fit

``anaprint fit`` runs the deck nominally through the runner at every corner and at every crossing of the design file, the four points of ss, -40 C and 1.8 V, ss, -40 C and 1.62 V, ff, -40 C and 1.62 V, and ff, 125 C and 1.62 V, where the preamplifier's input window is narrowest. It fits six EKV parameters to each cell device and each mirror device by least squares on the logarithm of the current, and a body effect gamma x (sqrt(phi + VSB) - sqrt(phi)) to each body-effect device on top of the cell fit of its length. For every cell and mirror device it also reads the output slope, the median rise of ln(I) per volt of drain voltage between 0.5 V and 0.9 V at current densities of 0.3 uA to 10 uA per um of width, because the EKV fit's own output conductance reads about 1.5 times too high, and the preamplifier's gain rests on it. It writes all of this with the deck's SHA-256, and a test holds the committed fit to the committed deck.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Largest error of the cell fit, gate bias's bounds, 0.3 V or more on the drain
     - Largest error of the mirror fit, 0.2 V to 1.0 V of source-gate voltage, 0.3 V or more on the drain
   * - tt
     - 14.4%
     - 18.2%
   * - ss_hot
     - 14.3%
     - 11.7%
   * - ff_cold
     - 21.6%
     - 29.0%
   * - ss_cold
     - 56.5%
     - 63.9%
   * - ss_cold_low
     - 56.5%
     - 63.9%
   * - ff_cold_low
     - 21.6%
     - 29.0%
   * - ff_hot_low
     - 15.1%
     - 18.6%

The large errors at ss and -40 C lie at the low ends of the gate ranges, in weak inversion, where the devices of the preamplifier do not work. The window model built on these fits follows the headroom bench to within 42 mV at every corner and crossing (see Preamplifier input window below).

The models stop with a message that names the file where the fit is missing, is not readable, was made for another kit, or does not match its own grid, and where a size lies outside the fit's grid.

Against ngspice
---------------

These comparisons were made on the hand sizes of the first landing. The LD level is the ``ld_v`` of the level bench, an operating point of the schematic idfront at address 0, from ``anaprint run level``. On the chosen sizes of the previous landing, with cells of 0.57 um by 0.22 um, the model gave 1.414 V at tt against the bench's 1.336 V, a miss that is listed in ``signoff/pending`` and not explained yet.

.. list-table::
   :header-rows: 1

   * - Corner
     - LD, ngspice
     - LD, model
     - Mux Ron, settle bench
     - Mux Ron, model
   * - tt
     - 1.352 V
     - 1.354 V
     - 33.3 to 34.8 kOhm
     - 33.8 kOhm
   * - ss_hot
     - 1.441 V
     - 1.440 V
     - 30.1 to 32.9 kOhm
     - 32.1 kOhm
   * - ff_cold
     - 1.231 V
     - 1.244 V
     - 46.3 to 47.7 kOhm
     - 49.4 kOhm

The mux on-resistance of the settle bench is the range over the steps of the nominal runs in the whole run ``signoff run signoff/idtile.toml`` on the extracted idfront of the hand sizes. That run came before the bench took the supply current as its average over the last 100 ns of each hold (see the ID core guide, section "Settling").

The sigma of LD comes from ``anaprint run level --seeds 1-200``, 200 mismatch samples of the schematic at address 0 at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sigma of LD, 200 samples
     - ``sigma_ld``
     - Ratio
     - gm x R_load x sigma(Vth)
   * - tt
     - 250 mV
     - 222 mV
     - 0.89
     - 318 mV
   * - ss_hot
     - 186 mV
     - 164 mV
     - 0.88
     - 224 mV
   * - ff_cold
     - 315 mV
     - 292 mV
     - 0.93
     - 442 mV

The last column is the plan's linear hand form for one cell, which overstates the sigma because LD clips near VDD for weak cells and the cell leaves saturation for strong ones. The model's threshold sigma is 55.4 mV for a 0.42 um by 0.15 um cell. Over 200 runner samples of that device alone at tt, the test ``test_sigma_vth_over_200_runner_samples`` holds the drawn sigma within 20% of it.

The time constants are from the same whole run on the extracted idfront, nominal at each corner. tau_ns is the settle bench's fitted tail, and the model's figures are at its own operating point.

.. list-table::
   :header-rows: 1

   * - Corner
     - tau_ns
     - Fuller form, model
     - Ratio
     - Specification's form, model
     - Ratio
     - C_node, model
     - C_node, post model on the extraction
   * - tt
     - 14.4 to 14.6 ns
     - 15.1 ns
     - 0.96
     - 25.4 ns
     - 0.57
     - 185.4 fF
     - 183.0 to 184.6 fF
   * - ss_hot
     - 15.9 to 16.1 ns
     - 16.1 ns
     - 0.99
     - 25.2 ns
     - 0.63
     - 186.2 fF
     - 183.8 to 185.4 fF
   * - ff_cold
     - 11.0 to 11.1 ns
     - 13.8 ns
     - 0.80
     - 28.1 ns
     - 0.39
     - 184.5 fF
     - 182.1 to 183.7 fF

The fuller form, R_load in parallel with (Ron_mux + r_o), times C_node, follows ngspice to within 20% at every corner. The specification's form overstates the time constant by the output resistance of the cell, 352 kOhm at tt, 500 kOhm at ss_hot and 226 kOhm at ff_cold in the model, which is why the settle_model row read 0.40 at ff_cold on those sizes.

The sizing run's second stage divides the settle bench's tau on the schematic by the specification's form of the schematic's own node, without the wiring term, since the schematic has no wires. With the wiring term the sizes of the headroom repair read 0.64 at worst there, without it 0.72, and the sign-off of their extracted idfront read 0.755. The first sizing run of the vectorised search still took the wiring term, and its chosen point read 0.52 at ff_cold, where the fuller form had promised 0.63. That point's tau there, 4.56 ns, gives 0.59 against the schematic's node, as the fuller form reads about 7% high at ff_cold on those sizes, so the first stage's settle_model margin rose from 1.25 to 1.35, which keeps the bench's ratio inside the second stage's margin of 1.2.

The area model gives 2320.8 um2 (46.88 um by 49.505 um) at the hand sizes of the first landing, the area of their drawn idfront. Its extents were measured on Magic builds of the layout generators at those sizes and at five variants, each built with ``anaprint.layout.build`` into its own folder and measured on its GDS with KLayout. The model's width equals the drawn one in all six, and its height is within 0.13 um. Each of the mux's eight rows stacks the widest nfet and the widest pfet of its two levels, which a seventh build, of switches widened on both levels, showed (87.125 um of mux against the model's 87.05 um). At the shipped sizes the model gives 3637 um2 (47.48 um by 76.61 um) against the 3740.1 um2 (48.74 um by 76.735 um) that the whole run ``signoff run signoff/idtile.toml`` drew. The model leaves out the move of the resistor that gives the load node's metal 3 crossing room (see the ID core guide, section "Layout"). For idcore's area the model adds the comparator's and the bias generator's below.

The comparator's and the bias generator's area model, ``comparator_area``, adds the drawn extents of idcomp and idbias, which ``comparator_extent`` and ``bias_extent`` give from their layout generators' structure. idcomp's capacitors stand in one row, which sets its width, the six capacitors' sides plus 22.32 um. Its height is the largest capacitor's side plus the widest device of each of its four device rows plus 33.64 um. idbias is 3.78 um plus 0.83 um for each divider unit wide, and the longer of its reference resistor and a divider unit plus 6.395 um high. The constants were measured on Magic builds of the two generators at the shipped sizes and at the variants of the table, each built into its own folder and measured on its GDS with KLayout. ``tests/test_layout.py`` holds the model to each cell's drawn extents at the shipped sizes.

.. list-table::
   :header-rows: 1

   * - Variant
     - Drawn
     - Model
   * - idcomp at the sizes of the headroom repair
     - 46.10 x 49.53 um
     - 46.10 x 49.53 um
   * - pair 4 um, mirror 7 um
     - 46.10 x 53.53 um
     - 46.10 x 53.53 um
   * - sampling capacitor 9 um, output capacitors 6 um
     - 58.32 x 53.64 um
     - 58.32 x 53.64 um
   * - latch 3.5 um, storage switches 1.5 um
     - 46.10 x 52.53 um
     - 46.10 x 52.53 um
   * - shunt capacitors 12 um, tail 3 um
     - 64.10 x 57.44 um
     - 64.10 x 56.64 um
   * - idbias at the sizes of the headroom repair
     - 12.91 x 27.615 um
     - 12.91 x 27.615 um
   * - 4 and 16 divider units
     - 20.38 x 27.615 um
     - 20.38 x 27.615 um
   * - divider units of 10 um
     - 12.91 x 27.615 um
     - 12.91 x 27.615 um
   * - reference resistor 40 um
     - 12.91 x 46.395 um
     - 12.91 x 46.395 um
   * - reference resistor 10 um, divider units of 2 um
     - 12.91 x 16.395 um
     - 12.91 x 16.395 um

The one miss, 0.8 um of height with 12 um shunt capacitors, is a routing track more in one channel, where the wider row spreads the capacitors' pins. At the sizes of the headroom repair the model gave 2639.8 um2 for the two cells together. Before the two generators existed an estimate stood here, which doubled the devices' own areas for wiring and rings and gave 940 um2, a quarter of the drawn idcomp's area. The sizing runs of the search repair take the model above. At its shipped sizes the drawn idbias is 36.52 um high against the model's 36.50 um, as the model's constants were measured with a 0.66 um reference nfet at the resistor's foot, whose width adds to the height, and the shipped one is 0.69 um wide. ``test_bias_area_follows_its_model`` stays in as the listed miss ``tests:layout:bias_area``.

.. list-table::
   :header-rows: 1

   * - Variant
     - Drawn
     - Model
   * - hand sizes of the first landing
     - 46.88 x 49.505 um
     - 46.88 x 49.505 um
   * - cell 1.0 um by 0.5 um
     - 50.38 x 51.595 um
     - 50.38 x 51.47 um
   * - column switches 2.0 um nfet and 3.0 um pfet
     - 46.88 x 82.785 um
     - 46.88 x 82.785 um
   * - row switches 2.5 um nfet and 4.0 um pfet
     - 46.88 x 94.785 um
     - 46.88 x 94.785 um
   * - load 40 um long
     - 46.88 x 75.505 um
     - 46.88 x 75.505 um
   * - mux switches 0.5 um long
     - 50.38 x 49.505 um
     - 50.38 x 49.505 um

Each model is also held at one point against a hand calculation in ``tests/test_equations.py``, on a hand-made fit with one set of EKV parameters and a constant switch conductance.

Comparator and bias generator
-----------------------------

These models size and check idcore's comparator and gate-bias generator. They live in the sections "Comparator" and "Gate-bias generator" of ``anaprint/equations.py``, and ``tests/test_comparator.py`` holds them against hand calculations.

.. list-table::
   :header-rows: 1

   * - Function
     - Figure
     - From
   * - ``sampling_capacitance``, ``input_capacitance``, ``coupling``
     - C_s, the preamplifier's input capacitance, and the coupling of X to LD, C_s / (C_s + C_shunt + pair gate)
     - the kit's cap_mim_m3_1 capacitance and the nfet's channel capacitance, with the shunt capacitor counted as part of the preamplifier's input capacitance
   * - ``switch_overdrive``
     - V_ov, the storage switch's overdrive at the stored level
     - the fit's pfet conductance table, as the conductance over its slope
   * - ``injected_charge``
     - Q_inj, half the switch's channel charge C_ox x W x L x V_ov, plus its overlap capacitance times (VDD - V_ov)
     - the kit's pfet capacitance coefficients
   * - ``residual_offset``
     - V_res = Q_inj / C_X, with C_X = C_s + C_shunt + the pair's gate
     - the three functions above
   * - ``scaled_current``, ``tail_current``
     - the preamplifier's tail current, with its gate on VG and 0.5 V on its drain
     - the cell fit, scaled by width beyond the fit's widest width of 1.0 um
   * - ``preamplifier_gain``, ``preamplifier_signal``
     - the preamplifier's gain, gm / (gds_pair + gds_mirror), at the storage point with X at VREF and OUT at XR, and beside it the pair's gm and the tail's current and node
     - the pair's gm from the cell fit with its body effect, and each output conductance as half the tail current times the device's output slope
   * - ``loop_capacitance``, ``output_settling``
     - C_loop, the capacitance that storage joins into the preamplifier's loop, and the time that OUT takes in storage to come back from a decision
     - OUT's and OUTR's capacitors and latch inputs, and XR's two capacitors with the pair's gate. The tail current slews C_loop over OUT's swing, and the loop then settles with C_loop / gm (see Preamplifier in storage below)
   * - ``reference_current``, ``reference_length``, ``bias_gate_v``
     - the reference nfet's current, the resistor length that solves (VDD - VG) / I_diode(VG) for the gate bias, and the inverse, the gate bias that a given resistor gives
     - the cell fit at the reference nfet's size and the kit's res_xhigh_po formula
   * - ``bias_current``
     - the bias generator's supply current
     - the reference current plus VDD over the divider's units in series
   * - ``reference_level``, ``reference_sigma``, ``reference_resistance``
     - VREF, its sigma over mismatch, and the divider's resistance seen from VREF
     - VDD x N_lower / (N_upper + N_lower), and for the sigma VDD x r (1 - r) x s x sqrt(1 / N_upper + 1 / N_lower), with r the ratio and s a unit's relative sigma from the kit's res_xhigh_po mismatch coefficient (4.64%/sqrt(W x L)), the heads left out
   * - ``preamplifier_point``, ``window``
     - the tail current, the tail and mirror nodes, and each saturated device's margin VDS - VDSAT in storage, and the least margin over VREF and VREF +- 3 sigma with the storage switch's overdrive at VREF - 3 sigma
     - the cell fit with its body effect for the pair and the tail, the mirror fit, the gate bias from ``bias_gate_v`` and VDSAT = 2 UT (sqrt(IC) + 1 / n) (see Preamplifier input window below)
   * - ``storage_residue``
     - what storage leaves of the last step on X, referred to LD
     - the step times exp(-t_store / tau_X), with tau_X = (R_switch + R_VREF) x C_X
   * - ``stored_output_residue``
     - e_az, the charge that the output's storage switch leaves on OUTR, over OUTR's capacitor and the latch's input gate
     - ``switch_overdrive`` and ``injected_charge`` at the stored level, the kit's cap_mim_m3_1 capacitance and the nfet's channel capacitance
   * - ``latch_offset_sigma``
     - sigma of V_latch, the latch's offset at its inputs, from the input pair and, at half weight, the cross-coupled nfets, two devices each
     - the kit's threshold mismatch of nfet_01v8 at each device's size, and a weight fitted to threshold bench runs (see Decision threshold below)
   * - ``threshold``
     - the decision threshold at LD, its mean -(V_res + e_az / A) / k and its sigma sigma(V_latch) / A / k
     - the functions above, with V_res = 0 in the mean, as X and XR take the same charge from their switches

The storage model is ``storage`` in the first table. The reference bench prints its time constant, R_load x (C_s + C_LD) at tt, as hand_tau_store_ns beside each fitted tau_store_ns. The fitted recovery mixes the preamplifier's own settling of X with the load's time constant, so it can be much faster than the model. The ID core guide gives both in its section "Offset and reference".

The offset bench's post model, ``python3 -m anaprint.models offset``, takes the bench's x_v as the stored level and prints the hand model beside the simulated residual offset. These figures come from the whole run ``signoff run signoff/idtile.toml`` on the shipped sizes, nominal at each corner on idcore's schematic. The switch now joins X to VREF, so x_v is VREF's level. stored_node_ff, the model's C_X, read 83.1 fF at every corner, against 79.5 fF with the 2.7 um shunt of the previous landing and 147.1 fF with the first comparator's larger shunt.

.. list-table::
   :header-rows: 1

   * - Corner
     - x_v
     - switch_overdrive_v
     - injected_fc
     - hand_offset_mv
     - residual_offset_mv, offset bench
     - residual_ratio
   * - tt
     - 1.309 V
     - 0.525
     - 0.169
     - 2.039
     - 3.742
     - 1.84
   * - ss_hot
     - 1.309 V
     - 0.601
     - 0.186
     - 2.237
     - 4.285
     - 1.92
   * - ff_cold
     - 1.309 V
     - 0.501
     - 0.165
     - 1.987
     - 3.517
     - 1.77

The bench reads 1.77 to 1.92 times the hand model, inside the specification's offset_model row of 0.5 to 2, against 1.63 to 1.69 with the replica VREF of the previous landing and 1.21 to 1.25 with the first comparator, whose switch joined X to OUT. That fits more than half of the channel's charge going to X, and a larger share behind the divider's 64 kOhm than behind the replicas' 32 kOhm, as the probes in Decision threshold below find for X against XR. The specification names the form charge injection over the sampling capacitor. The model divides by the whole node that the switch leaves its charge on, C_X, because the shunt capacitor counts as part of the preamplifier's input capacitance.

Decision threshold
~~~~~~~~~~~~~~~~~~

``threshold`` is the plan's hand model V_th = (V_res + (V_latch + e_az) / A) / k, with the signs of this comparator: a residue that lifts X reads as a rise and moves the threshold down, and one that lifts OUTR reads as a fall and moves it up. Its mean is e_az / A / k, since X and XR take the same charge from their switches and V_res cancels. Its sigma is the root of the sum of the squares of V_res's sigma, from the two switches' threshold mismatch, and V_latch's sigma over A, all over k. A is the preamplifier's gain from the cell fit and k the coupling. The model leaves out the latch's memory, which the bench prints as memory_mv, and the preamplifier's own offset, which storage leaves on both of the latch's inputs.

The latch's offset counts the input pair fully and the cross-coupled nfets and pfets at half weight, LATCH_CROSS_WEIGHT. The weight comes from threshold bench runs at tt with seeds 1 to 5 on seven comparators, from a 0.42 um by 0.15 um input pair with 0.84 um cross-coupled devices to a 3.6 um by 0.9 um pair with 2.0 um ones, all with X on OUT's side of the preamplifier. With the weight at 0.5, the sigma of the mean of each sample's two edges over the five samples lay between 0.54 and 1.91 times the model's at all seven. A weight of 0 put five of them more than twice the model's, and 0.7 put two under half. These runs were made with the runner outside the repository.

The table holds the model against the threshold bench on the shipped sizes of the search repair, at 10 Mbit/s. The bench's mean is the mean of the two edges of a nominal run with 14 trials of bisection, 0.004 mV wide, on a deck that ``render_threshold`` writes with that count, and its sigma is the standard deviation of both edges' thresholds over seeds 1 to 20 from ``anaprint run threshold --seeds 1-20``. Both runs were made with the runner, and ``tests/cases/threshold/bench_figures.yaml`` keeps their figures for the test that holds the model to them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean, bench
     - Mean, model
     - Sigma, bench
     - Sigma, model
     - Sigma ratio
   * - tt
     - -1.390 mV
     - 0.187 mV
     - 0.922 mV
     - 0.626 mV
     - 1.47
   * - ss_hot
     - -1.577 mV
     - 0.247 mV
     - 1.050 mV
     - 0.749 mV
     - 1.40
   * - ff_cold
     - -1.409 mV
     - 0.161 mV
     - 0.906 mV
     - 0.557 mV
     - 1.63

On the sizes of the headroom repair, at 4.95 Mbit/s, the same runs gave bench means of -0.611 mV to -1.355 mV and sigmas of 1.04 to 1.64 times the model's. The sigma is within a factor of 2 at every corner. The mean is not: the model's comes from the charge that the output's switch leaves on OUTR, while the bench's has the other sign and is larger. Probes of one sample at ff_cold on the sizes before the mirror was widened showed X rising by 3.8 mV when storage ended and XR by only 2.7 mV, so X takes more of its switch's charge than XR. X's switch meets VREF, a resistive source, on its far side, and XR's switch meets OUT, a high-impedance node, and the channel charge divides by the impedance on either side. The model takes the two residues as equal, and the miss is listed in ``signoff/pending`` as ``tests:threshold:model_mean``, with the test that holds the mean kept in as an expected failure. The same probes gave the preamplifier a gain at the latch instant of about 35 at tt against the gain model of that time, which took the mirror's output conductance equal to the pair's and read 43, and a coupling of 0.53 to 0.55 against the model's 0.64.

For the 21.22 um reference resistor of the sizes of the headroom repair, ``bias_gate_v`` gave 0.791 V at tt, 0.791 V at ss_hot and 0.783 V at ff_cold, 2 mV to 20 mV above the operating point of idbias in the ID core guide's section "Bias generator". At tt, ``reference_length`` gave 25.2 um for those sizes' gate bias of 0.778 V, against the 21.22 um that the diode bench gave. The model's current at the diode's low drain voltage is too low, so the sizing run sizes the resistor from the diode bench, ``benches/diode.sp``, an operating point of the reference nfet held at the gate bias at tt.

Preamplifier in storage
~~~~~~~~~~~~~~~~~~~~~~~

In storage the preamplifier's loop must bring OUT back from its last decision to the level that it stores on OUTR, or the latch starts the next bit from a moved reference. ``output_settling`` takes OUT's swing as the LD range's step times the coupling and the gain, as far as the supply or the tail lets it. The tail current slews the loop's capacitance over that swing, and the loop then settles with C_loop / gm until what is left, referred to LD, is the 1 mV that the first stage allows X in storage. The first stage holds this time, at every corner, 1.5 times inside the storage window less its gap (the ``output_storage`` margin).

The model came from the first sizing run of the vectorised search. Its second stage took three points from the front, at 10 Mbit/s, 8.49 Mbit/s and 2.75 Mbit/s, and the two fast ones read thresholds beyond the threshold bench's 32 mV span and latched 3 and 8 bits against the sign of their steps, while every first-stage constraint held. Their tails carried 1.4 uA to 3.2 uA, which slew a loop of about 120 fF over 0.75 V in 40 ns to 75 ns, against 30 ns and 36 ns of storage. The table holds the model, without its margin, against the five comparators whose second-stage outcomes ``tests/cases/sizing/storage_outcomes.yaml`` records, and ``test_output_storage_model_against_the_second_stages_benches`` repeats it.

.. list-table::
   :header-rows: 1

   * - Comparator
     - OUT's time in storage, worst corner
     - Storage less its gap
     - Threshold bench, worst sample
     - Wrong latched bits
   * - front point at 10 Mbit/s
     - 83.3 ns
     - 30.2 ns
     - beyond 32 mV
     - 3
   * - front point at 8.49 Mbit/s
     - 108.0 ns
     - 35.8 ns
     - beyond 32 mV
     - 8
   * - front point at 2.75 Mbit/s
     - 84.5 ns
     - 112.6 ns
     - -2.45 mV
     - 0
   * - sizes of the headroom repair, 4.95 Mbit/s
     - 33.2 ns
     - 62.1 ns
     - -2.59 mV
     - 0
   * - the first run's chosen point, 10 Mbit/s
     - 27.7 ns
     - 30.2 ns
     - -3.15 mV
     - 0

The model leaves out the gain that OUT has not reached when the latch fires, which the same points would also show. At 10 Mbit/s the latch fires 56 ns after the address step, and OUT's own time constant, its capacitance over the output conductance, was 76 ns to 123 ns for the first point and 34 ns to 42 ns for the last.

Preamplifier input window
~~~~~~~~~~~~~~~~~~~~~~~~~

``preamplifier_point`` sets X at VREF and OUT at XR, as storage does, and solves the tail current with the tail's gate at the bias generator's VG, the pair's source for half of it with the body effect, and the mirror's diode for the same half. Each device that the headroom bench checks then has a margin: the pair's X side MIRROR - TAIL - VDSAT, its XR side OUT - TAIL - VDSAT, the mirror's output VDD - OUT - VDSAT, and the tail TAIL - VDSAT. VDSAT is BSIM's long-channel form (VGS - VT + 2 UT) / n in the EKV fit's terms, 2 UT (sqrt(IC) + 1 / n), with IC the forward inversion coefficient. EKV's own saturation form, 2 UT sqrt(IC + 1/4) + 3 UT, read about 1.6 times the kit's VDSAT in moderate inversion. ``window`` takes the least margin of each device at VREF and at VREF +- 3 sigma, and the storage switch's overdrive at VREF - 3 sigma, which is the floor that VREF must clear.

The sizing run's first stage holds the least margin at every corner and crossing at three times the project's 50 mV headroom row, and the overdrive at 1.5 times 0.1 V. The margin was twice the row until the first sizes of the vectorised search, whose model margin sat on that edge at 100.3 mV at ff, 125 C and 1.62 V, where the headroom study over seeds 2001 to 2200 found 27.8 mV at worst and 68 samples under 50 mV. The sizes of the headroom repair had 245.8 mV in the model there against 203.9 mV in the same study. The model takes VREF's spread but not the pair's and the mirror's own mismatch, and it reads the tail's current low where the tail is wider than the cell fit's grid (``tests:headroom:window_shipped`` in ``signoff/pending``). The second stage now runs the headroom bench at the crossings as well as the corners. The shipped sizes of the search repair, sized with the margin of three, have 150.0 mV in the model at ff, 125 C and 1.62 V, and the same study found 102.2 mV at worst there, 131.2 mV at ss_hot and no sample under 50 mV at any corner or crossing. At VREF = 1.03 V and ss, -40 C, where the plan's section Comparator headroom gives a memory of 34.6 mV for the old switch, the overdrive is about 0.07 V.

The table holds the model against the headroom bench on the sizes of the headroom repair, nominally at every corner and crossing, from ``anaprint run headroom`` with the crossings named and the VDSAT of ``designs/idtile/vdsat.yaml``. Each pair of figures is model against bench, in mV. ``test_window_of_the_shipped_sizes_against_the_bench`` holds every device at tt within 50 mV, the amount by which the constraint tightened the row then. On the shipped sizes of the search repair the mirror's output device reads 255.6 mV in the model against 204.7 mV on the bench at tt, 50.9 mV apart, and the test stays in as the listed miss ``tests:headroom:window_shipped``.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - VREF
     - pair, X side
     - pair, XR side
     - mirror's output
     - tail
   * - tt
     - 1.309 V
     - 582 / 574
     - 705 / 687
     - 350 / 330
     - 414 / 444
   * - ss_hot
     - 1.309 V
     - 594 / 577
     - 666 / 634
     - 306 / 290
     - 403 / 430
   * - ff_cold
     - 1.309 V
     - 591 / 596
     - 728 / 723
     - 386 / 358
     - 431 / 454
   * - ss_cold
     - 1.309 V
     - 464 / 463
     - 766 / 752
     - 390 / 414
     - 373 / 415
   * - ss_cold_low
     - 1.178 V
     - 409 / 408
     - 740 / 727
     - 350 / 341
     - 281 / 319
   * - ff_cold_low
     - 1.178 V
     - 538 / 543
     - 702 / 698
     - 347 / 323
     - 337 / 357
   * - ff_hot_low
     - 1.178 V
     - 666 / 654
     - 593 / 581
     - 262 / 231
     - 383 / 381

The model's VREF equals the bench's to the millivolt, and its margins lie within 42 mV of the bench's. The gain model was held against a second simulation, the preamplifier alone at tt with XR held at its closed-loop level and the small-signal gain from X to OUT. On the sizes of the headroom repair that gain read 56.4 against the model's 56.3, where the mirror's output conductance from the EKV fit alone gave 32. On the shipped sizes of the search repair it reads 42.6 against the model's 54.7, 1.28 times, inside the test's 0.75 to 1.33. Their 1.76 um tail and 4.0 um pair are wider than the cell fit's grid, which ends at 1.0 um, and the model, which scales their current linearly with width, reads the tail's current as 10.3 uA against 13.7 uA simulated with the loop closed. ``test_preamplifier_gain_against_an_open_loop_simulation`` repeats the run. ``reference_sigma`` gives 11.17 mV at 1.8 V and 10.06 mV at 1.62 V for the shipped divider, against 10.42 mV and 9.38 mV over seeds 2001 to 2200 of the headroom bench, from ``anaprint headroom --crossings --seeds 2001-2200``. ``test_reference_sigma_against_200_runner_samples`` holds the two within a factor of 2 at every corner and crossing.

Array path
----------

The sizing run's first stage takes its figures from ``anaprint/vectorised.py``, which evaluates the same models on numpy arrays of candidates. One call takes up to the design file's ``batch`` of candidates at every corner, and at every crossing for the preamplifier's window, with the corners on one axis and the candidates on the other. ``optimise.stage_one_arrays`` is the array twin of ``stage_one``. Each function follows its scalar twin in ``equations.py`` step for step, with the same bisections and the same counts of steps, and the pure arithmetic, such as the kit's formulas, the node capacitance and the area model, is shared between the two paths. Where the scalar path stops a candidate with a message, the array path marks that candidate as refused, and the sizing run counts it as violating every constraint.

The scalar functions stay as the reference, and two tests in ``tests/test_vectorised.py`` hold the array path to them.

.. list-table::
   :header-rows: 1

   * - Test
     - What it holds
   * - ``test_array_models_equal_the_scalar_models``
     - every figure, constraint and objective of the two paths within a relative 1e-9, at the shipped sizes, the hand sizes and 20 points drawn from the bounds with seed 27
   * - ``test_array_models_refuse_what_the_scalar_models_refuse``
     - a cell wider than the fit's grid is refused on both paths, and its neighbours in the same call are not
   * - ``test_constraint_just_past_its_limit_in_each_direction``
     - the latch constraint, an upper limit reached as the rate rises, and the resolution constraint, a lower limit lost as the shunt grows, change sign at the same point on both paths

Over 1000 points drawn from the bounds the two paths agreed to 5e-16 relative. A figure that is zero to rounding, such as the spread of LD for a cell that the load holds at its limit, differs by up to 1e-12 mV, so the test holds each figure within 1e-9 of its own unit as well.

The last digits of an array call depend on the rows beside each row, because NumPy's vector kernels treat the tail of an array apart. SLSQP's finite differences of 1e-6 turn a difference of 1e-14 into a different path, so the sizing run splits its candidates into calls by the design file's ``batch`` and its SLSQP runs into groups of ``slsqp_group``, never by the count of workers, and holds NumPy's and SciPy's BLAS to one thread in each worker. ``test_first_stage_gives_the_same_points_and_front_on_any_count_of_workers`` runs a small first stage on one worker and on three and finds every point the same.

SLSQP takes the models without the rounding to the sizes' grid, so that its functions are smooth, and with every corner's constraint apart in place of their worst.

Cost
----

``anaprint benchmark`` times both paths on one core, on the first points of the same quasi-random draw of the bounds, in one run. The scalar path takes a point a call, the array path chunks of the design file's ``batch``, and the time is the process's CPU time.

.. code-block:: text

   .venv/bin/anaprint benchmark

In the sizing run of this landing, whose report is ``doc/report.md``, the scalar path took 4.37 points a second over 64 points and the array path 681 points a second over 4096 points in chunks of 128, 156 times as many, against the plan's target of 500 points a second a core. Two earlier runs on the same array models gave 3.98 and 757, and 4.51 and 670 points a second, so the ratio moves with the machine's load by about a fifth.

A call of the array path costs about 36 ms of CPU in Python whatever its size, against about 0.2 s for a point of the scalar path. In trials of this landing on one core the array path took 501 points a second in chunks of 50, 674 in chunks of 100 and 738 in chunks of 150, and fewer again in larger chunks, whose arrays outgrow the processor's cache. SLSQP's runs ask for one point or for a point with its 21 forward steps, so the sizing run gathers the runs of a group into one call.

The runner's operating point of the schematic costs 0.12 s a sample and needs a worker, so the array models are the cheap way to the LD level, its sigma and the time constants.

The ID core
===========

The ID core, idcore, is the analog core of the die-identification tile. It joins three parts. The front, idfront, holds 64 nfet_01v8 cells with a shared gate bias, a two-level transmission-gate mux that connects one cell's drain at a time to the load node LD, and a res_xhigh_po load from VDD to LD. Because every cell's threshold differs, LD settles at a new random level for every address. The gate-bias generator, idbias, gives the cells' gate bias VG and the comparator's reference VREF. The comparator, idcomp, stores the level of each address, decides at the next address whether LD rose, and gives that decision on DOUT.

In this release idcore exists as a schematic, ``cells/idcore.spice``, and its own layout comes next. idfront, the bias generator idbias and the comparator idcomp have their layouts under ``build/gds/``, and the comparator has its two guard rings.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.8 V, the supply of the load, the bias generator and the comparator, and the n-well of every pfet
   * - VSS
     - ground
     - the cells' sources and the body of every nfet
   * - LD
     - output
     - load node, the level of the selected cell, kept as a port so that you can observe it
   * - COL0 to COL7, COL0_N to COL7_N
     - input
     - one-hot column selects of the first mux level, with their complements
   * - ROW0 to ROW7, ROW0_N to ROW7_N
     - input
     - one-hot row selects of the second mux level, with their complements
   * - STORE_N
     - input
     - reference storage, closed while STORE_N is low
   * - LATCH
     - input
     - the rising edge fires the latch, and a low level resets it
   * - REG, REG_N
     - input
     - the output register, open while REG is high, with REG_N as its complement
   * - DOUT
     - output
     - 1 when LD rose from the previous address to the present one

VG and VREF are nets inside idcore.

Operation
---------

Cell i sits at row i div 8 and column i mod 8 of the array. To read cell i, you raise ROW(i div 8) and COL(i mod 8), lower their complements, and hold every other select low with its complement high. The first level joins the drain of each row's selected column to that row's group node, and the second level joins one group node to LD. Change the selects break-before-make, so that no two cells share LD even for a moment.

Unselected drains float and discharge toward VSS through their cells. Each address change therefore starts with a charge-sharing dip on LD, which is deepest when the row changes, because the new group node was discharged too. LD then recovers through the load with the time constant of the load resistance and the capacitance on LD and on the selected path.

Each address takes one bit of 16 cycles. At the rated 10 Mbit/s of the shipped sizes of the search repair a bit lasts 100 ns and a cycle 6.25 ns. The selects change at the start of the bit, and the comparator's phases follow in the order of the table below, with times counted from the address step. The times are those that the deck generator writes into the benches at 10 Mbit/s. Every edge takes 0.2 ns, so a phase starts to open at its first time and has closed at its second. The old selects start to fall at the address step, and the new ones start to rise 1.2 ns after it. In this release the benches drive the phases directly, and the sequencer that will drive them comes later.

.. list-table::
   :header-rows: 1

   * - Phase
     - Inputs
     - Cycles
     - Time after the address step
   * - settling
     - new selects, STORE_N high, LATCH and REG low
     - 0 to 8
     - 0 to 56.25 ns
   * - decision
     - LATCH high
     - 9
     - 56.25 ns to 62.5 ns
   * - register
     - REG high and REG_N low
     - from 9.5 until 1 ns before 10
     - 59.375 ns to 61.5 ns
   * - storage
     - STORE_N low
     - from 1 ns after 10 to the end of 14
     - 63.5 ns to 93.75 ns
   * - rest
     - STORE_N high, LATCH and REG low
     - 15
     - 93.75 ns to 100 ns

In the decision cycle the latch compares the present level of LD with the level that storage kept in the bit before. The register takes the decision in the second half of that cycle and closes before the latch resets, so DOUT holds it until the register opens again in the next bit. Storage then keeps the present level as the reference for the next bit. The first bit of a readout stores the level of address 0, as the extra bit after reset does. Each of the 64 bits that follow compares an address with the one before, and the last one compares address 0 with address 63.

The front
---------

idfront is the laid-out part of idcore, made of the array, the mux and the load. Its ports are VDD, VSS, LD and the selects of the ports table, and VG, an input that carries the gate bias of all 64 cells. In idfront, VDD is the load's supply and the n-well of the mux's pfets, and VSS carries the cells' sources and is the only substrate tie. Inside idcore, idbias drives VG. The benches of the front drive it from a source at the sizes' gate bias.

Two benches take DC operating points of idfront, and neither has a row of its own. The level bench, ``benches/level.sp``, holds the selects of address 0 on DC sources and is the runner's shortest deck. The levels bench, ``benches/levels.sp``, starts with every select off, sets the selects of each of the 64 addresses in turn with ``alter``, and takes an operating point at each. Both print the two figures below for each operating point, the levels bench in address order.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ld_v
     - the level of LD
   * - idd_ua
     - the current from VDD, which flows through the load and the selected cell

The sizing run takes the ID of each mismatch sample from the levels bench. Bit i of the ID is 1 where the level of address i + 1 lies above that of address i, and bit 63 compares address 0 with address 63, as the bits of a readout do. Neither deck prints an error line of its own, so a run fails only on the errors that the ngspice runner guide lists in its section Errors.

Sizes
~~~~~

The shipped sizes in ``designs/idtile/sizes.yaml`` are the choice of the sizing run ``anaprint size --seed 7`` of the search repair, whose report is ``doc/report.md``. The run took the rate to 10 Mbit/s, the top of the design file's bounds, where the sizes of the headroom repair ran at 4.95 Mbit/s. It cut the load to 4.74 um, so that on the schematic the time constant of LD is about 5 ns at tt and the worst settling time over the run's samples 32.1 ns. It left the mux's nfets at the kit's minimum width and gave its pfets 1.09 um, and with the mux's on-resistance small against the smaller load the settle_model row still reads 0.61 to 0.70 in the run's second stage.

.. list-table::
   :header-rows: 1

   * - Device
     - Hand sizes
     - Chosen sizes
   * - cell
     - 0.42 um by 0.15 um
     - 0.51 um by 0.15 um
   * - column switches, nfet and pfet
     - 0.42 um and 0.42 um
     - 0.42 um and 1.09 um
   * - row switches, nfet and pfet
     - 0.42 um and 0.42 um
     - 0.42 um and 1.09 um
   * - load
     - 14 um, about 103 kOhm
     - 4.74 um, 34.7 kOhm by the kit's formula
   * - gate bias
     - 0.78 V
     - 0.763 V
   * - rated bit rate
     - 2.5 Mbit/s
     - 10 Mbit/s

The hand sizes of the first landing, kept in ``designs/idtile/hand_sizes.yaml``, were chosen before any sizing run.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - cell
     - nfet_01v8, 0.42 um by 0.15 um
     - the kit's smallest device, with the largest threshold mismatch the kit gives
   * - mux switches, both levels
     - nfet_01v8 and pfet_01v8, 0.42 um by 0.15 um
     - the kit's minimum width, since the load swamps the switches' on-resistance and any extra width only adds junction capacitance
   * - load
     - res_xhigh_po, 0.35 um by 14 um
     - about 103 kOhm at tt
   * - gate bias
     - 0.78 V
     - puts LD near 1.3 V at tt

The load follows from the kit's 2 kOhm per square. The model's effective width of a 0.35 um line is about 0.27 um after its narrowing and current-crowding terms, so 14 um gives 2 kOhm x 13.9 / 0.27, or about 103 kOhm, with the two heads adding under 1 kOhm. A cell current of 4.6 uA then drops 0.48 V, and LD sits at 1.32 V. At 0.78 V of gate bias the nominal cell is in moderate inversion and carries that current, as a DC operating point of one cell and the load at tt gives (LD = 1.322 V). The same operating point gives LD = 1.42 V at ss and 125 C and 1.15 V at ff and -40 C with the gate bias held, so the level stays inside the mux's conducting range at both of the specification's extreme corners.

The kit's mismatch for a 0.42 um by 0.15 um nfet_01v8 is about 55 mV of threshold sigma. A DC sweep of a threshold shift of one sigma either way moves LD from 1.03 V to 1.55 V at tt, so the cell signal is a few hundred millivolts and the order of the cells' levels follows the order of their thresholds.

The settling time constant is about R_load x C_LD. With 103 kOhm and the 150 fF that stands for the comparator's sampling capacitor, plus a few tens of femtofarads of switch junctions and wiring, it is about 20 ns, and LD settles to 1 mV from a 0.5 V step in about 20 ns x ln(500), or 125 ns, inside the specification's 200 ns.

Layout
~~~~~~

``make layout`` writes one Magic Tcl script for each cell under ``build/layout/`` and has Magic build ``build/gds/idfront.gds``. The array is a 10 by 10 grid of one drawn cell, in which the outer ring holds dummies with gate, drain and source on VSS, so that LVS drops them. Each cell's drain leaves on its own metal 2 track and runs straight up into the mux, which sits above the array at the same column pitch. The load sits beside the array under the LD line, inside its own p-tap guard ring on VSS. The space to the right of the mux, beside LD, is left free for the comparator.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - idfront area
     - 2509.1 um2 (48.2 um by 52.055 um)
   * - wiring capacitance in idfront
     - 738.6 fF, of which 9.0 fF is on LD

Both figures come from the whole run ``signoff run signoff/idtile.toml`` on the shipped sizes of the search repair, in which idfront passes DRC, LVS and extraction. The wiring figures are the sums of the extracted capacitors at tt. The hand sizes gave 2320.8 um2 and 662.3 fF, of which 6.9 fF on LD, and the sizes of the headroom repair 3740.1 um2 and 1012.0 fF, of which 16.1 fF on LD.

Where the mux's load node lies left of the resistor's, the load node crosses the resistor's supply wire on metal 3, and the generator moves the resistor right until the jog is at least 1.5 um, so that the two vias and the supply riser clear each other.

Settling
~~~~~~~~

The settle bench, ``benches/settle.sp``, runs on the extracted idfront, since idcore has no layout yet. It drives idfront's selects directly from PWL sources with ideal break-before-make edges. At each address step the old selects fall in 0.2 ns, and the new ones rise in 0.2 ns, 1 ns after the old ones are off. A VG source holds the sizes' gate bias. The bench holds each address for 1 us, the longer of one bit and 1 us, because a hold as short as a bit at a fast rate would cap every settling figure under the specification's 200 ns. The address chain 0, 1, 7, 8, 15, 16 and so on up to 63 and back to 0 holds the first-level steps and every row change, including the wrap from 63 to 0. A 150 fF capacitor on LD stands for the comparator's sampling capacitor. It is larger than the load that idcomp puts on LD, a 42.1 fF sampling capacitor in series with the shunt while storage is open, so the bench errs toward slow settling. Like every transient deck in this guide, it takes its time steps and any simulator options from the design file's section simulation, which the ngspice runner guide describes.

For each step the bench prints the figures below, where the final level is LD at the end of the hold. A step in which LD never leaves the 1 mV band prints an error line, which voids the run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - address
     - the address that the step reaches
   * - t_settle_ns
     - the time from the address step until LD stays within 1 mV of its final level
   * - excursion_mv
     - the largest distance of LD from its final level over the hold, in either direction
   * - level_mv
     - the distance of the final level from that of the hold before
   * - ld_v
     - the final level
   * - mux_ron_kohm
     - Ron_mux, the drop from LD to the selected cell's drain across both mux levels, over load_a, the supply current averaged over the last 100 ns of the hold
   * - tau_ns
     - the time constant of the tail, fitted between the last exits of LD from 8 mV and from 2 mV of its final level, and printed only where LD is still more than 8 mV away 5 ns after the step

The hand model, ``anaprint/models.py``, reads the netlist that the run simulated and prints hand_tau_ns = (Ron_mux + R_load) x C_node and tau_ratio, in the specification's form. Beside them it prints the fuller form, fuller_tau_ns = R_load in parallel with (Ron_mux + r_o), times C_node, and fuller_ratio, with r_o (ro_kohm) from the equation models at the cell's operating point (see the equation models guide, ``doc/models.rst``). It stops with a message, and gives no figure, where the measured Ron_mux is not positive or lies outside a factor of 3 of the equation model's, as it can for a nearly-off cell.

The bench averages load_a because the supply current at a single time point rings under trapezoidal integration. In the comparator's landing, read at a single time point, mismatch sample 2 at tt on the extracted idfront gave 5.9 uA against 9.2 uA for the average, and so an on-resistance of 21.3 kOhm against 6.9 kOhm, which stopped the post model's plausibility check.

These figures come from the whole run ``signoff run signoff/idtile.toml`` on the extracted idfront of the shipped sizes of the search repair. The nominal columns are the rows' nominal runs, and the worst settling time is over the 5 mismatch samples of each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - LD, nominal
     - t_settle worst, nominal
     - t_settle worst, 5 samples
     - tau_ns
     - hand_tau_ns
     - tau_ratio
     - fuller_ratio
   * - tt
     - 1.617 V
     - 35.8 ns
     - 55.9 ns
     - 6.22 to 6.30
     - 8.33 to 8.44
     - 0.747 to 0.748
     - 1.024 to 1.026
   * - ss_hot
     - 1.638 V
     - 37.3 ns
     - 51.3 ns
     - 6.43 to 6.52
     - 8.52 to 8.63
     - 0.755 to 0.756
     - 1.029 to 1.031
   * - ff_cold
     - 1.562 V
     - 32.8 ns
     - 48.3 ns
     - 5.83 to 5.92
     - 8.22 to 8.33
     - 0.707 to 0.715
     - 1.019 to 1.030

The settling row is met at every corner, with 55.9 ns at worst, at tt in sample 5, against the specification's 200 ns. The settle_model row, which takes the nominal runs, is met with 0.707 at worst. The specification's form leaves out the selected cell's output resistance, but with the mux's on-resistance, 7.7 kOhm to 8.6 kOhm in the nominal runs, small against the 34.7 kOhm load, the nominal ratio stays above 0.5. The fuller form follows the nominal runs to within 3.1%. Over the mismatch samples of the same run, which the row does not judge, tau_ratio ranged from 0.30 to 1.69 and fuller_ratio from 0.49 to 2.47. The lowest, 0.30 at ff_cold in sample 4, is the step to address 8, where LD settles at 1.30 V and the mux's on-resistance reads 18.5 kOhm. On the hand sizes of the first landing, the same bench read 0.40 at ff_cold, with the mux at about 33 kOhm against 103 kOhm.

While no switch is on during the break-before-make gap, LD rises toward VDD. In the whole run on the front sizes chosen before the comparator's landing, that rise was about 34 mV in the nominal runs, larger than the charge-sharing dip. In the nominal runs of the whole run on the shipped sizes of the search repair, where every cell is alike and level_mv stays under 0.1 mV, excursion_mv reads 27 mV to 172 mV. The bench therefore prints excursion_mv beside level_mv, and the hand settling time uses the larger of the two.

The kit's res_xhigh_po model gives the hand sizes' load the same 103 kOhm at -40 C, 27 C and 125 C in ngspice, although its card names a temperature coefficient, so no run here shows the load's drift with temperature.

Bias generator
--------------

The bias generator, idbias, makes VG and VREF from VDD alone. A res_xhigh_po of ``bias.reference_length_um`` runs from VDD into a diode-connected nfet_01v8 of ``bias.reference_width_um`` and the cell's length, and the node between them is VG. A divider of equal res_xhigh_po units of ``bias.divider_unit_length_um`` runs from VDD to VSS, ``bias.divider_upper_units`` of them above VREF, the preamplifier's reference, and ``bias.divider_lower_units`` below it.

VREF sets only the preamplifier's input common mode, since storage samples X from VREF whatever LD is. It must lie inside the preamplifier's input window for every mismatch sample at every corner and crossing, and above the floor where the pfet storage switch still passes it onto X within storage. Until the headroom repair VREF came from two replicas of a cell and the load, which carried a cell's threshold mismatch, about 120 mV of sigma, and put the pair's X side in triode at cold (section Headroom below). The divider carries only the resistors' mismatch, about 10 mV of sigma at the shipped sizes (section Headroom), and its ratio follows the unit counts at every corner.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - reference resistor
     - res_xhigh_po, 0.35 um by 30.1 um
     - passes the current at which the diode sits at the sizes' gate bias
   * - reference nfet, diode-connected
     - nfet_01v8, 0.69 um by 0.15 um
     - the cell's length at the sizing run's width, so that VG is the gate voltage at which a device of the cell's length carries the reference current
   * - divider, 13 units
     - res_xhigh_po, 0.35 um by 2.18 um each, 3 above VREF and 10 below
     - a ratio of 10/13, which puts VREF at 1.385 V at 1.8 V and 1.246 V at 1.62 V, inside the window and above the switches' floor at every corner and crossing. Units of one size keep the ratio under process and temperature, and 2.18 um units keep the divider's resistance seen from VREF at about 37 kOhm by the kit's formula, so that X returns to VREF within storage. At the headroom repair, 10 um units, 160 kOhm, left the threshold bench's memory at 2.4 mV to 2.5 mV over two samples at ss, -40 C and 1.62 V, against 0.02 mV to 0.07 mV with 4 um units, 64 kOhm

The sizing run sizes the reference resistor on the diode bench, ``benches/diode.sp``. The bench holds the reference nfet, diode-connected at its own size with its source and body on VSS, at the sizes' gate bias from a source, and takes one operating point. It prints reference_ua, the nfet's current in uA. The sizing run runs it at tt and gives the resistor the length at which that current drops VDD - VG across it. Where the nfet carries no current, the sizing run stops. The deck prints no error line of its own.

An operating point of idbias on its own at the shipped sizes of the search repair gave these levels and a supply current of 13.4 uA to 13.5 uA. It ran nominally through the runner, ``anaprint run DECK --corner tt,ss_hot,ff_cold -j 4``, on a deck of one idbias instance between the supplies, made outside the repository and not kept.

.. list-table::
   :header-rows: 1

   * - Corner
     - VG
     - VREF
   * - tt
     - 0.763 V
     - 1.385 V
   * - ss_hot
     - 0.757 V
     - 1.385 V
   * - ff_cold
     - 0.754 V
     - 1.385 V

Because the kit's res_xhigh_po model carries no drift with temperature in ngspice (see Settling), these levels show none of the resistors' drift either, and VREF would keep its ratio under any drift that all the units share. The equation model of the bias generator's supply current gives 13.2 uA at tt.

Layout of the bias generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make layout`` draws idbias with ``anaprint/layout/bias.py`` and writes ``build/gds/idbias.gds``. The reference resistor stands at the left as one straight res_xhigh_po inside its own p-tap guard ring, drawn as the front's load is, and the diode-connected reference nfet sits at its foot on the VG line. The divider's 13 units stand side by side in one guard ring, so that their gradients cancel. The shorter chain is spread evenly over the row and mirrored about its middle, so that both chains share one centroid, and at the shipped sizes the order from the left is L L U L L L U L L L U L L, where U is a unit above VREF and L one below it. Metal links join the units in series, with VREF at the tap between the two chains. VDD runs on a metal 2 rail across the top and VSS on a p-tap rail along the bottom, which ties both guard rings and the nfet's source, so VSS is the only substrate tie. The four ports are labelled inside the cell, VDD on metal 2 and VSS, VG and VREF on metal 1.

idbias is clean in the kit's DRC, matches its schematic in LVS with its 15 devices and 4 ports, and extracts, in the whole run ``signoff run signoff/idtile.toml`` on the shipped sizes of the search repair, which gives it 532.2 um2 (14.57 um by 36.525 um). The straight reference resistor sets the height, so about 10 um by 26 um under the divider stays empty, and the divider's row has no dummy units at its ends.

Comparator
----------

The comparator, idcomp, compares each level of LD with the level before it. The sampling capacitor C_s runs from LD to the preamplifier's input X, with its top plate on X, and a shunt capacitor runs from X to VSS, so that X moves by a fraction k of each LD step and stays inside the supplies. While STORE_N is low, three pfet switches of one size close together. The first holds X at VREF, so that C_s stores the level of LD. The second joins the preamplifier's output OUT to its other input XR, so that the preamplifier sits in unity feedback and XR keeps the preamplifier's own offset. XR carries a copy of X's two capacitors to VSS, so that when storage ends the two switches leave the same charge on both inputs and the preamplifier sees no difference. The third joins OUTR, a node with a capacitor like OUT's, to OUT, so that OUTR keeps the output's level at the end of storage.

The preamplifier is an nfet pair with X on its non-inverting input and XR on its inverting one, a pfet mirror, and a tail nfet whose gate is on VG. A rise of LD therefore raises OUT above OUTR. X sits on the mirror's diode side, whose drain barely moves, and XR on OUT's side, so that the latch's kick into OUT reaches XR and not X, which would pass it on to LD. A StrongARM-type latch resets while LATCH is low and compares OUT with OUTR on the rising edge of LATCH, so the offset that storage left on both drops out. Each latch output drives an inverter alone, and the inverters set a set-reset latch of two NOR2 gates that holds the decision while the latch resets. The inverters are there because the input of a set-reset gate loads the latch by an amount that depends on the decision that it holds, which gave the first comparator a memory of its previous decision. The output register, a transmission-gate latch with a keeper, is open while REG is high and drives DOUT through an inverter.

The sizing run's variables in the comparator are the sampling and shunt capacitors, the preamplifier's pair, mirror and tail width, and the latch's input pair and cross-coupled devices, and in the bias generator the divider's unit length and counts. The sizing run of the search repair has the hand sizes and ``designs/idtile/start_sizes.yaml``, the sizes of the headroom repair at 4.95 Mbit/s, among the first points of its warm run, and it chose the shipped sizes at 10 Mbit/s, the highest rate among its evaluations that meet every limit of its second stage with the bench margin (``doc/report.md``). The comparator's other devices take the sizes of ``designs/idtile/hand_sizes.yaml``. The preamplifier's device types were chosen by hand before the sizing run: a pfet_01v8_lvt mirror, whose diode sat about 0.5 V higher than a pfet_01v8's at the headroom repair, so that the pair keeps saturated with X at VREF at cold and low supply.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - sampling capacitor C_s, LD to X
     - cap_mim_m3_1, 4.44 um square, about 42.1 fF
     - a larger capacitor slows storage and enlarges the storage kick into LD
   * - shunt capacitor, X to VSS
     - cap_mim_m3_1, 3.52 um square, about 26.9 fF
     - sets the coupling k of X to LD, C_s / (C_s + C_shunt + pair gate), to about 0.49 in the equation models, which divides the latch's offset less than the first comparator's 0.345 did, while the sizing run holds X 0.1 V inside the supplies at the largest step with VREF at 1.385 V. The sizes of the headroom repair had 0.61 with a 3.0 um shunt
   * - XR's capacitors, XR to VSS
     - cap_mim_m3_1, 4.44 um and 3.52 um square
     - the same two capacitors as X's, so that XR takes the same charge from its switch as X
   * - OUT and OUTR capacitors, each to VSS
     - cap_mim_m3_1, 4 um square, about 34.4 fF each
     - hold OUT and its stored copy against the latch's kick, with the same load on both latch inputs
   * - storage switches, VREF to X, OUT to XR and OUT to OUTR
     - pfet_01v8, 0.42 um by 0.15 um
     - the kit's smallest device, whose channel and overlap charge, the source of the residual offset, is the least, and one size for all three, so that their charges match
   * - preamplifier pair
     - nfet_01v8, 4.0 um by 0.5 um
     - with the mirror, a gain of about 55 at tt in the equation models. The sizes of the headroom repair gave about 56 there and in an open-loop simulation
   * - preamplifier mirror
     - pfet_01v8_lvt, 4.59 um by 1.0 um
     - the low threshold lifts the mirror's diode to 1.12 V at tt and 0.79 V at ss, -40 C and 1.62 V in nominal runs of the headroom bench (``anaprint run headroom --corner tt,ss_cold_low``), so that the pair stays saturated with X at VREF. At the headroom repair a 4.0 um by 0.5 um pfet_01v8's diode sat at 0.52 V with X at 1.2 V. The 1.0 um length cuts its output conductance to about a third of a 0.5 um device's
   * - preamplifier tail, gate on VG
     - nfet_01v8, 1.76 um by 0.15 um
     - the cell's length, biased by VG like the cells, for about 9.3 uA at tt in the equation models
   * - latch input pair and the latch's tail switch
     - nfet_01v8, 1.0 um by 0.46 um
     - large enough that the cross-coupled devices set most of the latch's offset, and small enough that its gates kick OUT and OUTR little when the latch fires
   * - latch cross-coupled inverters
     - nfet_01v8 and pfet_01v8, 1.79 um by 0.15 um
     - wide, as their mismatch sets most of the latch's offset
   * - latch reset pfets, four
     - pfet_01v8, 0.42 um by 0.15 um
     - pull both outputs and both inner nodes to VDD while LATCH is low
   * - buffer inverters, set-reset latch, register, keeper and output inverter
     - nfet_01v8 and pfet_01v8, 0.42 um by 0.15 um
     - the kit's smallest devices, as they carry logic levels only

In the comparator's first trial, without capacitors on the latch's inputs, the latch's kick into the high-impedance OUT gave an offset of about 300 mV at OUT, and a transient of 18 bits at tt latched two steps, of -13 mV and -23 mV, wrongly. With them, every step of that transient was right. The design review records how this comparator was found, in its section "Runs of findings 15 and 16".

Layout of the comparator
~~~~~~~~~~~~~~~~~~~~~~~~

``make layout`` draws idcomp from the sizes with ``anaprint/layout/comp.py`` and writes ``build/gds/idcomp.gds``. Every transistor and capacitor comes from Magic's sky130 device generators. The generator reads the devices, their sizes and their nets from the netlist writer's own lines, so the layout and ``cells/idcomp.spice`` cannot drift apart, and it stops with a message that names a device that no row places.

The comparator stands in five rows, which the table lists from the bottom. The capacitors sit farthest from the logic, and the two halves of the preamplifier are mirror images about one vertical axis.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices, left to right
   * - capacitors
     - OUTR's, X's shunt, C_s, then XR's copy of C_s, XR's shunt and OUT's, each XR-side capacitor drawn flipped
   * - preamplifier
     - the pair's X device, the tail, the pair's XR device, flipped
   * - mirror and storage
     - the mirror's diode, the VREF-to-X switch, the OUT-to-XR switch, flipped, the mirror's output device, flipped, and the OUT-to-OUTR switch
   * - latch and register, nfets
     - the latch's cross-coupled and input devices, the buffer inverters, the NOR2 gates, the register, keeper and output inverter
   * - latch and register, pfets
     - the same gates' pfets and the latch's reset pfets

Each transistor row has its devices' tops on one line, its gate contacts below its devices and a tap rail above them, a p-tap on VSS over nfets and an n-tap in the row's n-well on VDD over pfets. Every gate, and every source or drain that is not on the row's supply, leaves on its own metal 2 stub up to a metal 3 track in the channel above the row, and the supply's sources and drains join the rail on metal 1. The capacitors' plates leave upward on metal 4 into the first channel, so X, XR, OUT and OUTR reach their top plates on metal 4, with the same routing on both halves. A net that has pins in more than one channel, and each supply, runs on a metal 4 trunk between its tracks. X and XR take their trunks and tracks first, at mirrored places, and the generator prints both in its log so that a test can hold them to each other. OUT's and OUTR's trunks stand at mirrored places too, and the mirror node's trunk on the axis. A VSS track runs next to X's and XR's over their whole span as a shield, the mirror-and-storage row leaves 0.6 um more on its axis so that X's and XR's tracks can share one line, the STORE_N track reaches as far on both sides of the axis, and the three storage switches take their STORE_N pins out beside their drains, away from X, XR and OUTR. Each of these came from the stand-in runs below. No track or trunk runs over a capacitor, so no digital wire lies on metal 3 to 5 over a MIM. The supplies' trunks drop onto the guard rings.

A closed p-tap ring on VSS and, outside it, a closed n-tap ring in an n-well ring on VDD surround every device. Each ring is contacted through li and mcon to a metal 1 ring, and the VSS and VDD labels sit on those metal 1 rings. The other ports are labelled on their metal 3 tracks.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - idcomp area
     - 2323.6 um2 (46.24 um by 50.25 um)
   * - devices
     - 39 transistors and 6 MIM capacitors
   * - p-tap ring, inner edge
     - -21.54 um to 21.54 um by -1.0 um to 46.09 um, 2028.6 um2
   * - n-tap ring, inner edge
     - -22.53 um to 22.53 um by -1.99 um to 47.08 um, 2211.1 um2

idcomp is clean in the kit's DRC (KLayout and Magic), matches its schematic in LVS with pins and device sizes, and extracts, in the whole run ``signoff run signoff/idtile.toml`` on the shipped sizes of the search repair, which printed the area. The ring figures are those that the guard-ring check, ``make guardring``, prints on that GDS, and they equal the generator's own placement numbers, which Magic's log ``build/layout/idcomp.log`` prints (``test_second_look_against_the_generator``). The equation models guide gives the area model and its variants.

Extracted comparator in the threshold and offset benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before idcore is laid out whole, the offset and threshold benches ran at tt, on the sizes of the headroom repair at 4.95 Mbit/s, on a stand-in of idcore that keeps the schematics of idfront and idbias and holds the extraction of idcomp, ``signoff extract signoff/idtile.toml idcomp``, in place of its schematic, beside the same benches on idcore's schematic. The runs were ``signoff sim signoff/idtile.toml offset --corner tt`` and ``signoff sim signoff/idtile.toml threshold --corner tt`` with ``--samples 0`` for the nominal rows and ``--samples 5``, in copies of the project outside the repository. signoff builds idcore's netlist from the copy of idcomp inside ``cells/idcore.spice``, so the stand-in replaced that copy too, and its netlists held the extracted comparator with its 190 wiring capacitors while idfront and idbias stayed the same as the schematic's. These runs are outside CI, only tt ran, and they were not repeated on the shipped sizes of the search repair.

.. list-table::
   :header-rows: 1

   * - Figure
     - idcore's schematic
     - Stand-in with the extracted idcomp
   * - residual_offset_mv
     - 3.742
     - 5.228
   * - residual_ratio
     - 1.84
     - 2.56
   * - threshold_mv, nominal, after a rise and after a fall
     - -0.998 and -1.257
     - 1.058 and 0.925
   * - threshold_mv, samples 1 to 5
     - -2.321 to -0.749
     - 0.258 to 2.489
   * - memory_mv, samples 1 to 5
     - 0.008 to 0.286
     - 0.055 to 0.131

On the extraction the threshold moves by about +2 mV at LD and stays inside the threshold_mv row on all 5 samples, while the residual offset on X rises by 1.5 mV, so the stand-in misses the offset_model row. The threshold is this sensitive because 1 mV at LD is about 0.6 mV between X and XR, which a difference of 0.03 fF in a coupling from a 1.8 V edge makes on 82 fF. Taking groups of the extracted coupling capacitors out of the stand-in's netlist split the nominal move. Those to OUT and OUTR make about 2.2 mV of it, and with no wiring capacitor on X, XR, OUT or OUTR the threshold read -2.0 mV, near the schematic's. The residual offset is X's alone, so the balance between X and XR cannot help it. STORE_N reaches X with 0.059 fF and XR with 0.068 fF, which makes 1.3 mV of X's rise, and without any coupling to STORE_N the offset read 3.16 mV.

The layout got to these figures in steps, each measured with the same nominal runs.

.. list-table::
   :header-rows: 1

   * - Layout
     - threshold_mv, nominal
     - residual_offset_mv
   * - rows centred as wholes, with trunks where the other nets left room
     - -25.4
     - 32.9
   * - the symmetric devices of each row centred on one axis, and X's and XR's trunks and tracks taken first at mirrored places
     - 6.7
     - 13.3
   * - the storage switches' STORE_N pins beside their drains, the STORE_N track as long on both sides and a VSS track beside X's and XR's
     - 6.9
     - 5.7
   * - 0.6 um more on the mirror-and-storage row's axis, so that X's and XR's tracks share one line
     - 4.9
     - 5.4
   * - the devices of each row aligned at their tops, which shortens the small switches' stubs
     - 4.7
     - 5.1
   * - OUT's and OUTR's trunks at mirrored places and the mirror node's on the axis
     - 1.1
     - 5.2

In the first layout, X's trunk had been pushed 5.5 um into XR's half, and X took 1.37 fF from STORE_N against XR's 0.52 fF. The next issue, which lays out idcore whole, meets the threshold and offset rows on its extraction or lists them with their causes. The coupling from STORE_N to X is what is left for the offset row.

Guard-ring check
~~~~~~~~~~~~~~~~

``make guardring`` runs ``python -m anaprint.guardring build/gds/idcomp.gds --cell idcomp``, the project's check of the comparator's two rings, in KLayout Python. CI runs it after ``make layout`` and fails when it fails. ``--cell`` takes a cell name, which the check finds anywhere in the GDS's hierarchy, or a path of cell names such as ``idtile/idcore/idcomp``.

The check flattens the cell and counts its devices, each gate finger (poly over diffusion), each MIM capacitor and each poly resistor. It then finds each ring by its own layers, because a check for any closed tap ring still passes when the p-tap ring is gone and the n-tap ring remains (design review, finding 14).

.. list-table::
   :header-rows: 1

   * - Ring
     - Layers
     - Net
   * - p-tap ring
     - tap and p+ implant, outside n-well
     - VSS, and not VDD
   * - n-tap ring
     - tap and n+ implant, inside n-well
     - VDD, and not VSS

A ring is the merged tap shape of its kind whose hole holds the most devices, and more than half of them, so that a tap rail or a well tap inside the rings is not taken for it. Each ring must be closed, hold every device, carry licon with li, mcon and metal 1 on its net, and sit on its own net. The check takes the nets from KLayout's netlist extraction through the taps, the contacts and the metal stack, with the labels that Magic writes.

The check prints, for each ring, its layers, whether it is closed, its inner box, the area it encloses, the devices inside it, its net and its contacts. Its last line is ``guardring: pass`` or one ``guardring: FAIL`` line that names the failure. An absent or open ring fails with ``guard ring missing``. The exit status is 0 on a pass, 1 when the layout fails and 2 when the check cannot run, for a missing, empty or unreadable GDS, a missing cell or a layer that the GDS does not have.

The guard_ring_missing fault of ``signoff/idtile.toml`` leaves both rings out of the generator, and the check catches it. The check's tests make their cases from the generator's own GDS, never from a committed one: each ring left out, a gap cut through each ring, each ring relabelled to the other supply, a metal link from one ring's net to the other's, a ring without contacts, a gate drawn outside the rings, an empty, a garbled and a missing file, and the clean cell, in its own GDS and placed in a larger top.

Offset and reference
--------------------

Four benches run on idcore's schematic with the phases of the table in Operation. This section describes the offset and reference benches, and the sections Decision threshold and Readout cost describe the threshold and scan benches. You generate each with ``anaprint bench NAME``.

A bench drives each of STORE_N, LATCH, REG and REG_N that it cycles, and each select that it steps, from a PWL source whose edges all take 0.2 ns. The selects keep the break-before-make edges of the settle bench. Edges that fall at the same instant, such as those of REG and REG_N, share their time points. Where a bench reads LD at the latch, it reads it at the instant LATCH starts to rise, at the start of cycle 9 of the bit. Where it reads LD when storage ends, it reads it at the instant STORE_N starts to rise at the end of storage, 0.2 ns before the end of cycle 14. Both instants are corners of the phase sources and so time points of every run, and a long time step leaves no interpolation in them.

The offset bench, ``benches/offset.sp``, holds the selects of address 0 and runs the storage phase of one bit, with LATCH and REG low and REG_N high. It prints the figures below, and its post model, ``python3 -m anaprint.models offset``, adds switch_overdrive_v, injected_fc, stored_node_ff, hand_offset_mv and residual_ratio. The deck prints no error line of its own.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - x_v
     - the level of X when storage ends
   * - ld_v
     - the level of LD at the same instant
   * - residual_offset_mv
     - the move of X from then until one cycle after storage has ended, which the charge of the storage switch sets

The reference bench, ``benches/reference.sp``, steps the selects through the settle bench's address chain at the rated timing, one bit an address, and the first bit stores the level of address 0. After the transient the deck holds the selects of each address in turn and takes an operating point, which gives that address's settled level. It prints the figures of the first seven rows below for each bit after the first, and the rest once at the end. The deck prints no error line of its own.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - address
     - the address of the bit
   * - step_mv
     - the settled level of the address less that of the address before
   * - bit
     - DOUT at the end of cycle 14, after the register has closed
   * - kickback_mv
     - the largest move of LD over the latch cycle from its level at the latch
   * - reference_error_mv
     - the distance of LD when storage ends from the address's settled level
   * - kick_mv
     - the largest distance of LD from the settled level during storage, printed only where it exceeds 2 mV
   * - tau_store_ns
     - the time constant of the recovery from that kick, fitted between a half and a tenth of it and printed with kick_mv
   * - idd_ua
     - the supply current of the whole idcore, averaged over the bits after the first
   * - x_highest_v, x_lowest_v
     - the highest and the lowest level of X over the same bits
   * - hand_tau_store_ns
     - the equation models' storage time constant at tt

The offset bench feeds the specification's offset_model row, which holds residual_ratio between 0.5 and 2. The reference bench feeds two rows of the project, reference_error at most 1 mV and the stretch row kickback at most 1 mV, each over 5 mismatch samples. The threshold bench feeds the project's threshold_mv row, between -5 mV and 5 mV over 5 mismatch samples, half of the 10 mV that every step must resolve. Until idcore has a layout, signoff holds these rows to its schematic, and ``signoff/pending`` keeps each of them open for that reason.

These figures come from the whole run ``signoff run signoff/idtile.toml`` on idcore's schematic at the shipped sizes of the search repair, with the deck settings of the ngspice runner guide's sections Deck settings and Choice at 10 Mbit/s, which read LD at the phase corners. The offset bench ran nominally at each corner, and the reference and threshold benches ran with 5 mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - residual_offset_mv
     - hand_offset_mv
     - residual_ratio
     - reference_error_mv, worst
     - kickback_mv, worst
   * - tt
     - 4.170
     - 2.246
     - 1.86
     - 0.159
     - 0.250
   * - ss_hot
     - 4.622
     - 2.435
     - 1.90
     - 0.152
     - 0.242
   * - ff_cold
     - 3.995
     - 2.202
     - 1.81
     - 0.158
     - 0.330

The offset_model row is met on the schematic at every corner, and so are the project's reference_error row and its kickback stretch row, each against 1 mV. The hand model of the offset is in the section "Comparator and bias generator" of the equation models guide. The residual offset on X is larger than the first comparator's 1.35 mV at tt, because the smaller shunt leaves less capacitance on X. It no longer reaches the decision, since XR takes the same charge. residual_ratio reads 1.81 to 1.90, against 1.77 to 1.92 on the sizes of the headroom repair and 1.63 to 1.69 before that repair, whose VREF came from two replicas with about 32 kOhm behind it. The reference error reads 0.159 mV at worst, against 0.033 mV before the repair. At the headroom repair, whose divider put 64 kOhm behind VREF, both rises were put down to that resistance, which sends more of the X switch's channel charge onto X and lets X settle more slowly towards the end of storage. The shipped divider puts about 37 kOhm there. The offset_model row keeps 5% of its limit at ss_hot on the schematic.

In the same run, the largest storage kick reached 37 mV at tt, 28 mV at ss_hot and 44 mV at ff_cold, and every kick recovered within storage, as the reference errors show. The fitted tau_store_ns ranged from 0.71 ns to 5.20 ns, against 3.00 ns for the hand model R_load x (C_s + C_LD) at tt, which the reference bench prints as hand_tau_store_ns. The kick's recovery mixes the preamplifier's own settling of X with the load's time constant, so the fit between a half and a tenth of the kick can lie well away from the hand model on either side. Over the reference bench's runs X stayed between 1.135 V and 1.616 V, and idd_ua read 24.0 uA to 40.7 uA over the samples, against 22.2 uA to 29.2 uA on the sizes of the headroom repair and 29.4 uA to 45.6 uA before the divider replaced the replicas.

In the first comparator the residual offset raised X alone, as a rise of LD would. Referred to LD through the coupling, that comparator's 1.348 mV at tt was a rise of 3.9 mV, so a fall of LD smaller than that latched as a rise. The present comparator gives XR the same charge, and the threshold bench measures what is left, which the next section gives.

Decision threshold
------------------

The threshold bench, ``benches/threshold.sp``, finds the step of LD at which the comparator's decision changes, with the mismatch of idbias and idcomp. It runs on idcore with every select off. A source and a resistor of the bench stand for the selected cell as its Thevenin equivalent: the resistor is Ron_mux + r_o of the equation models at tt, so that LD sees the load in parallel with it as in a readout, and a capacitor adds the selected path's capacitance with the extraction's wiring. The source sets LD to the equation models' level at tt. idcore instances idbias and idcomp ahead of idfront, so a mismatch seed draws the same comparator here as in a readout of idcore, and you can take a seed that misreads in a readout to this bench.

Each trial starts in the storage phase of a first bit, which keeps a level 300 mV below the mid-range level. LD then rises by 300 mV, the latch decides that step, and storage keeps the new level. In the next bit LD steps by the trial's amount, and DOUT after the register has closed gives the trial's decision. The control block sets the source's three levels for each trial with ``alter``, and each step of the source takes 0.2 ns, starting when a readout's new selects would rise. Eight trials of a bisection over plus or minus 32 mV narrow the threshold to 0.25 mV, and the deck prints the mean of the measured steps of the last trial that read 0 and the last that read 1. It repeats the search with a first level 300 mV above, so that the latch's previous decision is a fall. A threshold outside plus or minus 31.75 mV leaves one decision only, and the deck then prints an error, which voids the run.

Every trial prints the first four figures below, each search the threshold of its edge, and the deck at the end the last two. The post model, ``python3 -m anaprint.models threshold``, adds preamplifier_gain, coupling, output_residue_mv, latch_sigma_mv, hand_threshold_mv and hand_threshold_sigma_mv.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - edge
     - 1 for the trials after a rise, and -1 for those after a fall
   * - trial_mv
     - the step that the trial asks for
   * - step_mv
     - the measured step, LD at the latch less LD when the storage before ends
   * - bit
     - DOUT at the end of cycle 14, after the register has closed
   * - threshold_rise_mv, threshold_fall_mv
     - the threshold after a rise and after a fall
   * - threshold_mv
     - the one of the two further from zero, with its sign
   * - memory_mv
     - the distance between the two

The threshold bench feeds the project's threshold_mv row. These figures come from the whole run ``signoff run signoff/idtile.toml`` on idcore's schematic at the shipped sizes of the search repair, 5 mismatch samples at each corner, with the post model's hand figures beside them.

.. list-table::
   :header-rows: 1

   * - Corner
     - threshold_mv over the samples
     - memory_mv, widest
     - hand_threshold_mv
     - hand_threshold_sigma_mv
   * - tt
     - -3.37 mV to -1.00 mV
     - 0.34 mV
     - 0.19 mV
     - 0.63 mV
   * - ss_hot
     - -3.91 mV to -1.27 mV
     - 0.55 mV
     - 0.25 mV
     - 0.75 mV
   * - ff_cold
     - -3.09 mV to -1.23 mV
     - 0.71 mV
     - 0.16 mV
     - 0.56 mV

The row is met on the schematic at every corner, with -3.91 mV at worst against 5 mV, against -2.59 mV on the sizes of the headroom repair and -1.69 mV before that repair. Over seeds 1 to 20 through the runner, ``anaprint run threshold --seeds 1-20 -j 4``, the threshold stayed between -4.33 mV and -0.53 mV and the memory at 0.79 mV or less at the three corners. In nominal runs with 14 trials of bisection, the mean of the two edges lies at -1.39 mV to -1.58 mV, against -0.61 mV to -1.36 mV on the sizes of the headroom repair and -0.20 mV to -0.66 mV before that repair, which fits the larger share of the switch's charge that X took after it. The equation models guide compares these figures with the hand model, in its section "Decision threshold".

The deck's largest time step is 2 ns, with ``reltol=3e-4``, which its runs against the tight run chose and which held again at 10 Mbit/s (the ngspice runner guide, sections Deck settings and Choice at 10 Mbit/s). On the sizes of the headroom repair, with ngspice's default ``reltol`` the threshold at tt with seed 1 moved 0.51 mV from the tight run's, two steps of the bisection, at 0.5 ns, 1 ns and 2 ns alike. In the run over seeds 1 to 20 above, a sample took about 14 s of CPU while other runs shared the machine, so the row's 15 samples add about 3.4 core-minutes to a sign-off run.

Headroom
--------

Every device of the preamplifier that must be saturated stays at least 50 mV above its VDSAT in storage, for every mismatch sample at every corner, by the project's headroom_mv row. These are the pair's two devices, the mirror's output device and the tail. The mirror's diode cannot leave saturation and is not counted, while its VDSAT in the kit's model exceeds its VSG in weak inversion at ff and 125 C. The storage operating point stands for the latch instant near a zero step too, since X then sits within a few millivolts of VREF.

The headroom bench, ``benches/headroom.sp``, holds address 0 with STORE_N low, LATCH and REG low and REG_N high, and takes one operating point. It prints the figures below from net voltages, so that it runs on the extracted idcore as well, where signoff renumbers the devices.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - vref_v
     - VREF
   * - x_less_xr_mv
     - the offset that storage leaves between the preamplifier's inputs, X less XR
   * - vds_pair_x_mv
     - VDS of the pair's X side, from the mirror's diode node to the tail node
   * - vds_pair_xr_mv
     - VDS of the pair's XR side, from OUT to the tail node
   * - vds_mirror_out_mv
     - VSD of the mirror's output device, from VDD to OUT
   * - vds_tail_mv
     - VDS of the tail, from the tail node to VSS

Its post model, ``python3 -m anaprint.models headroom``, subtracts each device's VDSAT from a nominal schematic run at the same corner and prints headroom_DEVICE_mv and headroom_mv, the least of them, with DEVICE one of pair_x, pair_xr, mirror_out and tail. The VDSAT table is ``designs/idtile/vdsat.yaml``, which ``anaprint vdsat`` writes from the vdsat bench, ``benches/vdsat.sp``, at every corner and crossing, with the SHA-256 of the ``cells/idcore.spice`` that it was made on. The vdsat bench takes the headroom bench's operating point nominally and on the schematic only, because it reads each device's VDSAT through its instance, which an extracted netlist renumbers, and it prints vdsat_DEVICE_mv for the same four devices. The post model refuses a table made on another netlist, so run ``anaprint vdsat`` again after you change the sizes. Neither deck prints an error line of its own.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDSAT of the pair, X side
     - pair, XR side
     - mirror's output
     - tail
   * - tt
     - 89.7 mV
     - 87.6 mV
     - 215.4 mV
     - 75.9 mV
   * - ss_hot
     - 122.4 mV
     - 119.8 mV
     - 261.9 mV
     - 107.1 mV
   * - ff_cold
     - 66.5 mV
     - 64.9 mV
     - 179.6 mV
     - 53.0 mV

The table gives the nominal VDSAT at the three corners from the file that ``anaprint vdsat`` wrote on the shipped sizes of the search repair, and the file holds the four crossings as well.

In the whole run ``signoff run signoff/idtile.toml`` on the shipped sizes of the search repair, the headroom row reads 131.5 mV at worst over 50 samples at each corner, at ss_hot in sample 46, where the mirror's output device sets it. The least headroom is 177.7 mV at tt and 213.0 mV at ff_cold.

The study below ran outside CI through the runner on the same sizes, with ``anaprint headroom --crossings --seeds 2001-2200``, 200 mismatch samples at the three corners and at the four crossings of the design file. No sample fell under 50 mV, and no pair had its X side in triode. VREF spread over 1.367 V to 1.400 V (5% to 95%) at 1.8 V and 1.230 V to 1.260 V at 1.62 V, a sigma of 10.4 mV and 9.4 mV, and x_less_xr_mv stayed within -10.7 mV to 23.9 mV.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Least headroom
     - Device that sets it
   * - tt
     - 177.6 mV
     - the mirror's output device
   * - ss_hot
     - 131.2 mV
     - the mirror's output device
   * - ff_cold
     - 213.2 mV
     - the mirror's output device
   * - ss, -40 C, 1.8 V
     - 227.6 mV
     - the mirror's output device
   * - ss, -40 C, 1.62 V
     - 200.6 mV
     - the pair's X side
   * - ff, -40 C, 1.62 V
     - 195.6 mV
     - the mirror's output device
   * - ff, 125 C, 1.62 V
     - 102.2 mV
     - the mirror's output device

The headroom repair ran the same study on its own sizes, and the table below gives it beside the comparator before the repair. The comparator before the repair, with the replica VREF and the pfet_01v8 mirror, ran copies of the same bench and VDSAT deck written by hand for its netlist, with the replicas' nfets added, through the runner of its own landing on its own cells: ``anaprint --design DESIGN run DECK --corner NAMES --seeds 2001-2200``, with a copy of the design file whose corners list the four crossings as well. Those copies were made outside the repository and are not kept. Each cell gives the least headroom over the 200 samples, then the samples under 50 mV, then those whose pair has its X side in triode, VDS under VDSAT.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - Before the repair
     - After the repair
   * - tt
     - -27.7 mV, 24, 4
     - 301.3 mV, 0, 0
   * - ss_hot
     - 66.9 mV, 0, 0
     - 261.1 mV, 0, 0
   * - ff_cold
     - -48.2 mV, 54, 27
     - 329.0 mV, 0, 0
   * - ss, -40 C, 1.8 V
     - -52.2 mV, 76, 45
     - 349.0 mV, 0, 0
   * - ss, -40 C, 1.62 V
     - -58.7 mV, 151, 115
     - 275.2 mV, 0, 0
   * - ff, -40 C, 1.62 V
     - -52.8 mV, 120, 75
     - 296.6 mV, 0, 0
   * - ff, 125 C, 1.62 V
     - 29.3 mV, 3, 0
     - 203.9 mV, 0, 0

Before the repair the pair's X side set the least headroom at every corner and crossing, and its VDS fell as VREF rose, with VREF spread over 1.07 V to 1.46 V (5% to 95%) at tt and a sigma of 102 mV to 143 mV. After it, the mirror's output device set the least headroom, except at ss, -40 C and 1.62 V, where the tail did, and VREF spread over 1.294 V to 1.322 V at 1.8 V and 1.165 V to 1.190 V at 1.62 V, a sigma of 8.9 mV and 8.0 mV. x_less_xr_mv stayed within -21.0 mV to 17.6 mV, against up to 184 mV before, where the X side's triode left X and XR apart.

The threshold bench ran at ss and -40 C at 1.8 V and 1.62 V, nominally and with seeds 1 to 5, through the runner with the crossings named, ``anaprint run threshold --corner ss_cold,ss_cold_low --seeds 1-5``. The comparator before the repair ran its own threshold bench the same way.

.. list-table::
   :header-rows: 1

   * - Crossing
     - threshold_mv before, nominal and worst sample
     - threshold_mv after, nominal and worst sample
     - memory_mv after, widest
   * - ss, -40 C, 1.8 V
     - -0.33 mV and 2.37 mV
     - -0.56 mV and -1.34 mV
     - 0.62 mV
   * - ss, -40 C, 1.62 V
     - 1.81 mV and 20.68 mV
     - -0.45 mV and -1.19 mV
     - 0.65 mV

Both edges stay within 5 mV at both crossings after the repair. Before it, seeds 3 and 5 at 1.62 V read 7.98 mV and 20.68 mV.

The same two commands ran again on the shipped 10 Mbit/s sizes of the search repair. At 1.8 V the threshold read -0.83 mV nominally and -2.43 mV in the worst of seeds 1 to 5, and at 1.62 V it read -0.98 mV and -2.09 mV, with memory_mv up to 0.62 mV and 1.84 mV. Both edges stay within 5 mV at both crossings on these sizes as well.

The ID study on seeds 1 to 20 of the design file, ``anaprint idscan``, ran on idcore's schematic before and after the repair, each on its own cells at 4.95 Mbit/s. A misread is a step larger than 10 mV whose bit has the wrong sign, a flip a bit that differs from the tt ID of the same seed, and an ideal flip one that the signs of the same steps give. The repair adds devices to idbias, which is drawn first, so the same seed draws other cells and another comparator after it, and the two columns judge different samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before the repair
     - After the repair
   * - misreads at tt, ss_hot and ff_cold
     - 0, 0 and 0
     - 0, 0 and 0
   * - flips between tt and ss_hot, worst seed
     - 0
     - 2, 1 bit
   * - flips between tt and ff_cold, worst seed
     - 2, 1 bit
     - 1, 1 bit
   * - of those, also given by the ideal comparisons
     - 0
     - 0
   * - ideal flips between tt and ss_hot, and tt and ff_cold
     - 1 and 2
     - 0 and 2
   * - least pairwise Hamming distance at each corner, latched and ideal
     - 22 and 22
     - 19 and 19

Every flip before and after came from the comparator, none from the front, and all lie far inside the specification's 8% (one bit is 1.6%). The plan's study that found the saturation ran on seeds that no design run used, and this page does not repeat it. After the repair the scan took 22.2 minutes of wall time and 34 minutes of CPU for its 60 readouts on 2 workers, beside other runs.

ID scan
-------

The ID scan reads the ID from idcore for 20 mismatch samples at every corner, one whole readout a sample, and measures what the tile exists for: IDs far apart from die to die, and the same ID at every corner. It gives the specification's rows bit_flips and min_hamming and the project's row misreads their figures. It is the bench ``idscan`` of ``signoff/idtile.toml``, a command that ``signoff`` runs once at each corner on the idcore netlist that it hands over.

.. code-block:: console

   $ python3 -m anaprint.idscan --review-seed 0

At each corner the bench runs the scan deck (section Readout cost) with the runner for seeds 1 to 20 of the design file, and at ss_hot and ff_cold it reads the tt IDs of the same seeds as well. The three corners share those tt readouts through one cache in the bench's folder, so a ``signoff`` run simulates 60 readouts. A readout that fails or is missing fails the bench, and no seed is dropped. The bench prints these figures, and ``signoff`` judges every value printed under a row's name.

.. list-table::
   :header-rows: 1

   * - Figure
     - Printed
     - Meaning
   * - hd_bits
     - at every corner, once for each of the 190 pairs of IDs
     - the Hamming distance of the pair, in bits
   * - misreads
     - at every corner, once a seed
     - the steps of LD larger than 10 mV whose bit has the wrong sign. A step is latched_v less stored_v of the same transient
   * - flips_pct
     - at ss_hot and ff_cold, once a seed
     - the bits of the seed's ID that differ from its tt ID, in percent of 64
   * - ideal_flips_pct
     - at ss_hot and ff_cold, once a seed
     - the same for ideal comparisons of the same levels, which give a 1 wherever the step is positive
   * - x_lowest_v, x_highest_v
     - at every corner, once a seed
     - the range of the preamplifier input X from the end of the first bit to the end of the readout. No row holds it

A flip that the ideal comparisons give as well comes from the front, whose step changed sign between the corners. A flip that they do not give comes from the comparator. The bench also prints each ID, bit 1 first, with its misreads and flips, and writes every ID that it read to ``ids.csv`` in its folder of the corner, ``build/signoff/idtile/spec/idscan/CORNER/``.

The table below comes from the whole run ``signoff run signoff/idtile.toml`` on the shipped sizes of the search repair, on idcore's schematic with seeds 1 to 20. Until idcore is laid out, ``signoff`` holds the three rows to its schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - least Hamming distance, latched and ideal
     - 21 and 21
     - 21 and 21
     - 21 and 21
   * - mean Hamming distance
     - 31.9
     - 32.0
     - 32.0
   * - misreads
     - 0
     - 0
     - 0
   * - flips over the 20 seeds, and the worst seed's
     -
     - 5, 1 bit (1.6%)
     - 1, 1 bit (1.6%)
   * - of those, also given by the ideal comparisons
     -
     - 0
     - 0
   * - ideal flips over the 20 seeds
     -
     - 0
     - 0
   * - range of X
     - 1.121 V to 1.623 V
     - 1.137 V to 1.573 V
     - 1.078 V to 1.665 V

Every flip is the comparator's, since no step changed its sign between the corners. At ss_hot, bit 27 of seed 3, bit 17 of seed 7, bit 34 of seed 8, bit 6 of seed 11 and bit 55 of seed 15 each sit on a fall of LD, of 1.5 mV to 4.8 mV at tt and 1.1 mV to 3.6 mV at ss_hot, which latched as 0 at tt and as 1 at ss_hot. Each of those falls is smaller than the 3.91 mV of the worst threshold that the threshold bench read at ss_hot, and far under the 10 mV that every step must resolve. At ff_cold, the fall of bit 34 of seed 14 shrank from 11.0 mV at tt to 0.07 mV, and the comparator latched it as 1. A random 64-bit ID has a mean distance of 32 from another, which the scan's 31.9 to 32.0 matches.

``signoff`` gives a command bench whose rows take no samples no seed of its own, even under ``signoff run --seed N``. To draw 20 other seeds for a review, you run the whole sign-off with ``-D review_seed=N`` instead, which reads seeds N x 10000 + 1 to N x 10000 + 20, the numbers that ``signoff``'s own samples take under ``--seed N``. ``.venv/bin/anaprint idscan --seeds 1-20`` reads the same study outside ``signoff`` on ``cells/``, and prints it as one table with the flips put down to the front or the comparator.

Second simulation
~~~~~~~~~~~~~~~~~

The bench runs its readouts through the runner, whose worker decks draw every seed with ``setseed`` in one ngspice process. ``make idscan-second`` checks that draw against ``signoff``'s own. It runs the scan deck alone through ``signoff sim signoff/idtile.toml scan --corner tt --samples 2``, one fresh ngspice process a seed with ``.option seed=S``, and compares the bits that it prints with the tt IDs of seeds 1 and 2 in the last ``signoff`` run's ``ids.csv``. It fails on one differing bit, a log with an error line or with other than 64 bits, or a missing record. CI runs it after the sign-off.

Readout cost
------------

The scan bench runs a whole readout of idcore as Operation describes it. It steps the selects through the addresses 0 to 63 and back to 0, one bit an address, with the edges of the reference bench's phases and selects, written as one pulse a source. For each of the 64 bits after the first it prints the figures below, all from one transient, so that you know the step that each bit judged. The ID scan takes that step as latched_v less stored_v. The deck prints no error line of its own.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - bit
     - DOUT at the end of cycle 14, after the register has closed
   * - latched_v
     - LD at the latch
   * - stored_v
     - LD when the storage of the bit before ends
   * - x_lowest_v, x_highest_v
     - the range of X from the end of the first bit to the end of the readout, once a readout

The scan bench, ``benches/scan.sp``, reads 64 bits from idcore's schematic at the rated timing. It has no row of its own, and the ID scan runs it for every seed. At the 10 Mbit/s of the shipped sizes the deck simulates 6.5 us, the 65 bits of a readout. Its settings were chosen three times against the tight run (the ngspice runner guide, sections Deck settings and Choice at 10 Mbit/s). The first two choices were made at 4.95 Mbit/s on the sizes of the headroom repair, where the deck simulated 13.1 us. The first choice kept the bits and the misreads, and one readout at tt with seed 1 took 24.5 s, 20.7 s and 21.6 s of CPU, against 34.4 s, 33.1 s and 32.3 s for the deck before, the two run in turn on one core of an otherwise idle machine. The second choice, for the ID scan, held the levels within 0.1 mV of the tight run as well, and cost 30.3 s a readout against 22.7 s for the first, in rounds side by side on one core while other runs used the other cores. The pulse form of the sources, which came after, cost the same within the spread of those rounds. That was over the 25 s that the plan allows a readout of the extracted idcore, and the runner guide's section on the budget counts what that does to CI. At 10 Mbit/s the second choice no longer held the tight run, and the third choice takes a largest step of 2 ns with the same options. On the shipped sizes one readout at tt with seed 1, ``anaprint run scan --corner tt --seeds 1 -j 1``, took 34.4 s and 31.6 s of CPU in two runs in turn while other runs used the other cores, which is over those 25 s as well. The runner guide's section on the profile of a readout shows where the time goes, measured on the first choice.

The first comparator's readout took 24.0 s and 25.7 s of wall time at the 2 ns step, and runs at 0.2 ns, 0.5 ns, 1 ns and 5 ns gave the same 64 bits. On that comparator the reference bench kept 1 ns after runs from 0.2 ns to 5 ns, whose kickback read 0.110 mV to 0.111 mV up to 1 ns, 0.126 mV at 2 ns and 0.164 mV at 5 ns. Those runs were made outside the repository. The settings of both decks now come from the runs that the runner guide records.

The sweep bench, ``benches/sweep.sp``, steps idfront through all 64 addresses at the rated timing and prints LD at the end of each bit. It has no row of its own. At the 10 Mbit/s of the shipped sizes it simulates 6.4 us. Its times were measured on the hand sizes of the first landing at 2.5 Mbit/s, 25.6 us of simulated time, and were not measured again on later sizes. To repeat the timing, run ``signoff sim signoff/idtile.toml sweep --corner tt -j 1`` and then time ``ngspice -b run.sp`` in ``build/signoff/idtile.sim.sweep/spec/sweep/tt/``. On the extracted idfront at tt, nominal, one ngspice process took 24.9 s and 30.5 s of wall time in two runs on an otherwise idle machine, against the plan's first estimate of 20 s. The deck's largest time step is 2 ns, which the settle bench's accuracy check against a 0.05 ns run supported on the hand sizes. It was not checked again at 10 Mbit/s, where the settle bench itself needs 0.5 ns. As the comparator was to add devices, the budget of a readout was reset to 30 s from this measurement.

The sweep deck drives the gate bias, the 150 fF capacitor on LD and the select edges as the settle bench does, holds each address for one bit, and prints ld_v, the level of LD 1 ns before the end of each bit. It prints no error line of its own.

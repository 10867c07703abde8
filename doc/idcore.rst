The ID core
===========

The ID core, idcore, is the analog front of the die-identification tile. It holds 64 minimum-size nfet_01v8 cells with a shared gate bias, a two-level transmission-gate mux that connects one cell's drain at a time to the load node LD, and a res_xhigh_po load from VDD to LD. Because every cell's threshold differs, LD settles at a new random level for every address. The comparator that turns the sequence of levels into ID bits joins idcore later, and so does the gate-bias generator, so in this release VG is a port that the bench drives.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.8 V, the load's supply and the n-well of the mux's pfets
   * - VSS
     - ground
     - the cells' sources and the only substrate tie
   * - VG
     - input
     - gate bias of all 64 cells
   * - LD
     - output
     - load node, the level of the selected cell
   * - COL0 to COL7, COL0_N to COL7_N
     - input
     - one-hot column selects of the first mux level, with their complements
   * - ROW0 to ROW7, ROW0_N to ROW7_N
     - input
     - one-hot row selects of the second mux level, with their complements

Operation
---------

Cell i sits at row i div 8 and column i mod 8 of the array. To read cell i, you raise ROW(i div 8) and COL(i mod 8), lower their complements, and hold every other select low with its complement high. The first level joins the drain of each row's selected column to that row's group node, and the second level joins one group node to LD. Change the selects break-before-make, so that no two cells share LD even for a moment.

Unselected drains float and discharge toward VSS through their cells. Each address change therefore starts with a charge-sharing dip on LD, which is deepest when the row changes, because the new group node was discharged too. LD then recovers through the load with the time constant of the load resistance and the capacitance on LD and on the selected path.

Starting sizes
--------------

The sizes in ``designs/idtile/sizes.yaml`` were chosen by hand before any sizing run.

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

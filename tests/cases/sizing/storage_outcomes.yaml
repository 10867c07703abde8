# Second-stage outcomes of five comparators on the schematic, the worst threshold over the
# threshold bench's 5 samples at every corner and the latched bits that differ from the sign of a
# settled step over 10 mV in the reference bench's samples, for the output storage model's test.
# The first three are the points that the second stage of `anaprint size --seed 7` took from the
# front before the model existed, the fourth the sizes that the headroom repair shipped, and the
# fifth the point at 10 Mbit/s that the first sizing run of the vectorised search chose.
- name: front point at 10 Mbit/s
  threshold_mv: beyond the span
  wrong_bits: 3
  sizes:
    kit: sky130
    bit_rate_mbps: 10.0
    cycles_per_bit: 16
    array: {rows: 8, columns: 8, cell_width_um: 0.42, cell_length_um: 0.16}
    mux: {length_um: 0.15, column_nfet_width_um: 0.42, column_pfet_width_um: 0.99, row_nfet_width_um: 0.42, row_pfet_width_um: 1.0}
    load: {width_um: 0.35, length_um: 4.7}
    bias: {gate_v: 0.773, reference_width_um: 1.18, reference_length_um: 41.9, divider_unit_length_um: 3.93, divider_upper_units: 2,
      divider_lower_units: 6}
    comparator: {sampling_side_um: 4.32, shunt_side_um: 3.63, output_side_um: 4.0, switch_width_um: 0.42, pair_width_um: 1.72,
      pair_length_um: 0.5, mirror_width_um: 1.01, mirror_length_um: 1.0, tail_width_um: 0.42, latch_input_width_um: 1.0, latch_input_length_um: 0.5,
      latch_width_um: 1.05}
- name: front point at 8.49 Mbit/s
  threshold_mv: beyond the span
  wrong_bits: 8
  sizes:
    kit: sky130
    bit_rate_mbps: 8.49
    cycles_per_bit: 16
    array: {rows: 8, columns: 8, cell_width_um: 0.51, cell_length_um: 0.15}
    mux: {length_um: 0.15, column_nfet_width_um: 0.42, column_pfet_width_um: 1.0, row_nfet_width_um: 0.42, row_pfet_width_um: 1.0}
    load: {width_um: 0.35, length_um: 5.59}
    bias: {gate_v: 0.738, reference_width_um: 0.42, reference_length_um: 41.9, divider_unit_length_um: 4.57, divider_upper_units: 3,
      divider_lower_units: 8}
    comparator: {sampling_side_um: 4.18, shunt_side_um: 2.84, output_side_um: 4.0, switch_width_um: 0.42, pair_width_um: 0.8,
      pair_length_um: 0.45, mirror_width_um: 0.42, mirror_length_um: 0.99, tail_width_um: 0.42, latch_input_width_um: 0.92,
      latch_input_length_um: 0.42, latch_width_um: 0.99}
- name: front point at 2.75 Mbit/s
  threshold_mv: -2.4525
  wrong_bits: 0
  sizes:
    kit: sky130
    bit_rate_mbps: 2.75
    cycles_per_bit: 16
    array: {rows: 8, columns: 8, cell_width_um: 0.58, cell_length_um: 0.21}
    mux: {length_um: 0.15, column_nfet_width_um: 0.73, column_pfet_width_um: 0.8, row_nfet_width_um: 0.75, row_pfet_width_um: 0.75}
    load: {width_um: 0.35, length_um: 12.14}
    bias: {gate_v: 0.721, reference_width_um: 1.71, reference_length_um: 41.9, divider_unit_length_um: 6.89, divider_upper_units: 3,
      divider_lower_units: 8}
    comparator: {sampling_side_um: 4.89, shunt_side_um: 3.63, output_side_um: 4.0, switch_width_um: 0.42, pair_width_um: 2.52,
      pair_length_um: 0.46, mirror_width_um: 0.83, mirror_length_um: 1.0, tail_width_um: 0.64, latch_input_width_um: 0.95,
      latch_input_length_um: 0.42, latch_width_um: 2.09}
- name: sizes of the headroom repair at 4.95 Mbit/s
  threshold_mv: -2.588
  wrong_bits: 0
  sizes:
    kit: sky130
    bit_rate_mbps: 4.95
    cycles_per_bit: 16
    array: {rows: 8, columns: 8, cell_width_um: 0.69, cell_length_um: 0.21}
    mux: {length_um: 0.15, column_nfet_width_um: 1.77, column_pfet_width_um: 2.6, row_nfet_width_um: 1.07, row_pfet_width_um: 2.58}
    load: {width_um: 0.35, length_um: 8.76}
    bias: {gate_v: 0.778, reference_width_um: 0.66, reference_length_um: 21.22, divider_unit_length_um: 4.0, divider_upper_units: 3,
      divider_lower_units: 8}
    comparator: {sampling_side_um: 4.89, shunt_side_um: 3.0, output_side_um: 4.0, switch_width_um: 0.42, pair_width_um: 3.0,
      pair_length_um: 0.5, mirror_width_um: 4.0, mirror_length_um: 1.0, tail_width_um: 0.84, latch_input_width_um: 1.0, latch_input_length_um: 0.4,
      latch_width_um: 2.0}
- name: first front point at 10 Mbit/s
  threshold_mv: -3.151
  wrong_bits: 0
  sizes:
    kit: sky130
    bit_rate_mbps: 10.0
    cycles_per_bit: 16
    array: {rows: 8, columns: 8, cell_width_um: 0.42, cell_length_um: 0.21}
    mux: {length_um: 0.15, column_nfet_width_um: 0.42, column_pfet_width_um: 1.28, row_nfet_width_um: 0.42, row_pfet_width_um: 1.27}
    load: {width_um: 0.35, length_um: 4.7}
    bias: {gate_v: 0.835, reference_width_um: 0.52, reference_length_um: 11.51, divider_unit_length_um: 3.4, divider_upper_units: 3,
      divider_lower_units: 8}
    comparator: {sampling_side_um: 4.18, shunt_side_um: 2.48, output_side_um: 4.0, switch_width_um: 0.42, pair_width_um: 2.63,
      pair_length_um: 0.5, mirror_width_um: 1.18, mirror_length_um: 1.0, tail_width_um: 0.42, latch_input_width_um: 1.0, latch_input_length_um: 0.5,
      latch_width_um: 1.01}

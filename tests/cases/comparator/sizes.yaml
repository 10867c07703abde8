# Sizes of the comparator's first landing, on which the hand calculations of
# tests/test_comparator.py are made
kit: sky130
bit_rate_mbps: 2.75
cycles_per_bit: 16
array:
  rows: 8
  columns: 8
  cell_width_um: 0.57
  cell_length_um: 0.22
mux:
  length_um: 0.15
  column_nfet_width_um: 2.49
  column_pfet_width_um: 0.95
  row_nfet_width_um: 0.73
  row_pfet_width_um: 2.44
load:
  width_um: 0.35
  length_um: 8.96
bias:
  gate_v: 0.764
  reference_width_um: 0.57
  reference_length_um: 24.0
  divider_unit_length_um: 10.0
  divider_upper_units: 3
  divider_lower_units: 8
comparator:
  sampling_side_um: 7.07
  shunt_side_um: 10.0
  output_side_um: 4.0
  switch_width_um: 0.42
  pair_width_um: 1.0
  pair_length_um: 0.5
  mirror_width_um: 1.0
  mirror_length_um: 0.5
  tail_width_um: 1.14
  latch_input_width_um: 0.42
  latch_input_length_um: 0.15
  latch_width_um: 0.84

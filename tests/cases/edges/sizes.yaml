# Chosen by `anaprint size --seed 7`. Do not edit by hand; run the sizing again.
kit: sky130
bit_rate_mbps: 4.95
cycles_per_bit: 16
array:
  rows: 8
  columns: 8
  cell_width_um: 0.69
  cell_length_um: 0.21
mux:
  length_um: 0.15
  column_nfet_width_um: 1.77
  column_pfet_width_um: 2.6
  row_nfet_width_um: 1.07
  row_pfet_width_um: 2.58
load:
  width_um: 0.35
  length_um: 8.76
bias:
  gate_v: 0.778
  reference_width_um: 0.66
  reference_length_um: 21.22
  divider_unit_length_um: 4.0
  divider_upper_units: 3
  divider_lower_units: 8
comparator:
  sampling_side_um: 4.89
  shunt_side_um: 3.0
  output_side_um: 4.0
  switch_width_um: 0.42
  pair_width_um: 3.0
  pair_length_um: 0.5
  mirror_width_um: 4.0
  mirror_length_um: 1.0
  tail_width_um: 0.84
  latch_input_width_um: 1.0
  latch_input_length_um: 0.4
  latch_width_um: 2.0

# Sizes file naming a kit that does not exist
kit: nokit
bit_rate_mbps: 2.5
cycles_per_bit: 16
array: {rows: 8, columns: 8, cell_width_um: 0.42, cell_length_um: 0.15}
mux: {length_um: 0.15, column_nfet_width_um: 0.42, column_pfet_width_um: 0.42, row_nfet_width_um: 0.42, row_pfet_width_um: 0.42}
load: {width_um: 0.35, length_um: 14.0}
bias: {gate_v: 0.78}

# Sizes file cut off in the middle of an entry
kit: sky130
array:
  rows: 8
  columns: [8
mux:

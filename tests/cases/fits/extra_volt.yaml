# Copy of the hand case whose channel voltages have one point more than the switch tables
kit: sky130
deck_sha256: none
grid:
  cell_widths: [0.42, 1.0]
  cell_lengths: [0.15, 0.5]
  switch_widths: [0.42, 5.0]
  switch_lengths: [0.15, 0.5]
  switch_volts: [0.0, 0.9, 1.2, 1.8]
  mirror_widths: [0.42, 8.0]
  mirror_lengths: [0.35, 1.0]
corners:
  tt:
    process: tt
    temp: 27
    vdd: 1.8
    cell:
    - &id001 {vt0: 0.5, n: 1.5, specific_a: 1.0e-07, dibl: 0.0, lambda: 0.1, theta: 0.0, slope: 0.1}
    - *id001
    - *id001
    - *id001
    cell_fit_error: 0.0
    nfet_siemens_per_um: &id002
    - [1.0e-05, 1.0e-05, 1.0e-05]
    - [1.0e-05, 1.0e-05, 1.0e-05]
    - [1.0e-05, 1.0e-05, 1.0e-05]
    - [1.0e-05, 1.0e-05, 1.0e-05]
    pfet_siemens_per_um: *id002
    mirror:
    - &id003 {vt0: 0.4, n: 1.3, specific_a: 2.0e-08, dibl: 0.0, lambda: 0.2, theta: 0.0, slope: 0.2}
    - *id003
    - *id003
    - *id003
    mirror_fit_error: 0.0
    body:
    - &id004 {gamma: 0.0, phi: 0.8}
    - *id004

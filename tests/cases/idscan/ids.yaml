# Readouts of four seeds at tt and ss_hot, built from runs of equal bits so that every count
# below follows from the run lengths. A readout's steps are +step_mv where its ideal bit is 1
# and -step_mv where it is 0, and its ideal bits equal its bits unless the readout lists them.
readouts:
  - {corner: tt, seed: 1, step_mv: 20, bits: "0000000000000000000000000000000000000000000000000000000000000000"}
  - {corner: tt, seed: 2, step_mv: 20, bits: "1111111111111111000000000000000000000000000000000000000000000000"}
  # Bit 20 latched 1 against a step of -20 mV, one misread
  - {corner: tt, seed: 3, step_mv: 20, bits: "0000000000000000111111111111111000000000000000000000000000000000",
     ideal: "0000000000000000111011111111111000000000000000000000000000000000"}
  - {corner: tt, seed: 4, step_mv: 20, bits: "1111111111111111111111111111111111111111111111111111111111111111"}
  - {corner: ss_hot, seed: 1, step_mv: 20, bits: "0000000000000000000000000000000000000000000000000000000000011111"}
  # Six bits latched against steps of 5 mV, under the resolved 10 mV, so no misread
  - {corner: ss_hot, seed: 2, step_mv: 5, bits: "1111111111111111000000000000000000000000000000000000000000111111",
     ideal: "1111111111111111000000000000000000000000000000000000000000000000"}
  - {corner: ss_hot, seed: 3, step_mv: 20, bits: "0000000000000000111111111111111000000000000000000000000000000000"}
  - {corner: ss_hot, seed: 4, step_mv: 20, bits: "0111111111111111111111111111111111111111111111111111111111111111"}

# Distances of the pairs 1-2, 1-3, 1-4, 2-3, 2-4 and 3-4
hd_bits:
  tt: [16, 15, 64, 31, 48, 49]
  ss_hot: [17, 20, 58, 37, 43, 48]

# Seeds 1 to 4 against tt: 5, 6, 0 and 1 bits latched, and 5, 0, 1 and 1 ideal
flips_pct: [7.8125, 9.375, 0.0, 1.5625]
ideal_flips_pct: [7.8125, 0.0, 1.5625, 1.5625]
misreads:
  tt: [0, 0, 1, 0]
  ss_hot: [0, 0, 0, 0]

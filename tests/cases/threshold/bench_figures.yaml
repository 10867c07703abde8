# Threshold bench figures of the shipped sizes, against which the threshold model is held
#
# mean_mv is the mean of the two edges' thresholds of a nominal run with 14 trials of
# bisection (0.004 mV), on the deck that render_threshold writes with trials=14, run with
# `anaprint run` at each corner. sigma_mv is the standard deviation of both edges'
# thresholds over seeds 1 to 20, from `anaprint run threshold --seeds 1-20`. Both runs
# used the comparator sizes below, and the test refuses other sizes.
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
corners:
  tt: {mean_mv: -0.611, sigma_mv: 0.755}
  ss_hot: {mean_mv: -1.355, sigma_mv: 0.623}
  ff_cold: {mean_mv: -1.22, sigma_mv: 0.728}

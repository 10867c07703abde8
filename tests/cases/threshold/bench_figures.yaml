# Threshold bench figures of the shipped sizes, against which the threshold model is held
#
# mean_mv is the mean of the two edges' thresholds of a nominal run with 14 trials of
# bisection (0.004 mV), on the deck that render_threshold writes with trials=14, run with
# `anaprint run` at each corner. sigma_mv is the standard deviation of both edges'
# thresholds over seeds 1 to 20, from `anaprint run threshold --seeds 1-20`. Both runs
# used the comparator sizes below, and the test refuses other sizes.
comparator:
  sampling_side_um: 4.44
  shunt_side_um: 3.52
  output_side_um: 4.0
  switch_width_um: 0.42
  pair_width_um: 4.0
  pair_length_um: 0.5
  mirror_width_um: 4.59
  mirror_length_um: 1.0
  tail_width_um: 1.76
  latch_input_width_um: 1.0
  latch_input_length_um: 0.46
  latch_width_um: 1.79
corners:
  tt: {mean_mv: -1.39, sigma_mv: 0.922}
  ss_hot: {mean_mv: -1.577, sigma_mv: 1.05}
  ff_cold: {mean_mv: -1.409, sigma_mv: 0.906}

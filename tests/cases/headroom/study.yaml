# Spread of VREF over 200 mismatch samples of the headroom bench at every corner and crossing
#
# vref_sigma_mv is the standard deviation of vref_v over seeds 2001 to 2200 of the shipped sizes,
# from `anaprint headroom --crossings --seeds 2001-2200`, which runs benches/headroom.sp through
# the runner. The bias generator's sizes of that run are below, and the test refuses others.
bias:
  gate_v: 0.778
  reference_width_um: 0.66
  reference_length_um: 21.22
  divider_unit_length_um: 4.0
  divider_upper_units: 3
  divider_lower_units: 8
corners:
  tt: {vref_sigma_mv: 8.91}
  ss_hot: {vref_sigma_mv: 8.92}
  ff_cold: {vref_sigma_mv: 8.91}
  ss_cold: {vref_sigma_mv: 8.91}
  ss_cold_low: {vref_sigma_mv: 8.02}
  ff_cold_low: {vref_sigma_mv: 8.02}
  ff_hot_low: {vref_sigma_mv: 8.03}

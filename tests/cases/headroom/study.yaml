# Spread of VREF over 200 mismatch samples of the headroom bench at every corner and crossing
#
# vref_sigma_mv is the standard deviation of vref_v over seeds 2001 to 2200 of the shipped sizes,
# from `anaprint headroom --crossings --seeds 2001-2200`, which runs benches/headroom.sp through
# the runner. The bias generator's sizes of that run are below, and the test refuses others.
bias:
  gate_v: 0.763
  reference_width_um: 0.69
  reference_length_um: 30.1
  divider_unit_length_um: 2.18
  divider_upper_units: 3
  divider_lower_units: 10
corners:
  tt: {vref_sigma_mv: 10.42}
  ss_hot: {vref_sigma_mv: 10.44}
  ff_cold: {vref_sigma_mv: 10.42}
  ss_cold: {vref_sigma_mv: 10.42}
  ss_cold_low: {vref_sigma_mv: 9.38}
  ff_cold_low: {vref_sigma_mv: 9.38}
  ff_hot_low: {vref_sigma_mv: 9.4}

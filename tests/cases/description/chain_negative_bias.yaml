qgen:
  stages: 3
  poles_mhz: [530.5, 265.3, 132.6]
  impedance_ohm: [1000, 2000, 4000]
  unit_r_ohm: 250
  unit_c_ff: 100
  sense: lead
  rppd_w_um: 1.0

irpf:
  stages: 3
  poles_mhz: [55.3, 44.2, 33.2]
  impedance_ohm: [1000, 1500, 2000]
  unit_r_ohm: 250
  unit_c_ff: 240
  sense: lag

mixer:
  switch_w_um: 20
  switch_l_um: 0.13
  fingers: 10
  rf_bias_v: -0.2

buffer:
  current_ma: 1.0
  load_ohm: 450
  degeneration_ohm: 80
  reference_ohm: 9050
  mirror_ratio: 20
  mirror_w_um: 50
  mirror_l_um: 1.0
  replica_tail_ohm: 600
  header_w_um: 1000
  header_l_um: 0.45
  replica_feed: {device: rhigh, ohm: 51200}

coupling:
  input_pf: 5
  buffer_pf: 4
  input_bias: {device: rhigh, ohm: 9300}
  mixer_bias: {device: rhigh, ohm: 20600}

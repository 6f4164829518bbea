qgen:
  stages: 3
  poles_mhz: [1e-6, 265.3, 132.6]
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

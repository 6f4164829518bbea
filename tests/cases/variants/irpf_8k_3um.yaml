# irpf at twice the shipped impedance with 3 um arms, whose band is too long for the strip beside the tracks

qgen:
  stages: 3
  poles_mhz: [530.5, 265.3, 132.6]
  impedance_ohm: [1000, 2000, 4000]
  unit_r_ohm: 250
  unit_c_ff: 100
  sense: lead
  rppd_w_um: 1.0           # the narrowest arms the band takes, so that the strip fits the qgen budget

irpf:
  stages: 3
  poles_mhz: [55.3, 44.2, 33.2]
  impedance_ohm: [4000, 6000, 8000]
  unit_r_ohm: 250
  unit_c_ff: 120
  sense: lag

mixer:
  switch_w_um: 20
  switch_l_um: 0.13
  fingers: 10
  rf_bias_v: 0.2            # RF node level; gives vdd - 0.2 V of gate drive, where 0.3 V lets the switches pull IIP3 below +5 dBm at tt

buffer:
  current_ma: 1.0
  load_ohm: 450
  degeneration_ohm: 110     # the plan's 80 ohm leaves IIP3 at +3.1 dBm at slow_hot; 110 ohm moves 1.7 dB of gain into IIP3
  reference_ohm: 9050       # rppd from vddbuf into the hv nMOS diode, sized for current_ma at 1.8 V
  mirror_ratio: 20          # each pair's tail carries this many reference currents
  mirror_w_um: 50           # reference diode; each tail is mirror_ratio of it
  mirror_l_um: 1.0
  replica_tail_ohm: 600     # under the replica's emitter resistors, sets the tail node at 0.24 V at slow_hot
  header_w_um: 1000         # hv pMOS load header, 33 to 42 mV in triode
  header_l_um: 0.45
  replica_feed: {device: rhigh, ohm: 53200}   # replica base, two devices' copy of the input bias and qgen path drop

coupling:
  input_pf: 5
  buffer_pf: 2              # follows the irpf impedance level
  input_bias: {device: rhigh, ohm: 9800}    # replica node to each RF pin; with Cin and its node under 85 ns at every corner of the full set
  mixer_bias: {device: rhigh, ohm: 20300}   # each mixer RF node to its bias; with Cac and its node likewise

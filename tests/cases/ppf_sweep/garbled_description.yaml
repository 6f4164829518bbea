irpf:
  stages: 3
  poles_mhz: [55.3, 44.2

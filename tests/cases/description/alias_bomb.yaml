qgen:
  stages: 3
  poles_mhz: [530.5, 265.3, 132.6]
  impedance_ohm: [1000, 2000, 4000]
  unit_r_ohm: [&a [1, 1, 1, 1, 1, 1, 1, 1, 1], &b [*a, *a, *a, *a, *a, *a, *a, *a, *a], &c [*b, *b, *b, *b, *b, *b, *b, *b, *b], &d [*c, *c, *c, *c, *c, *c, *c, *c, *c], &e [*d, *d, *d, *d, *d, *d, *d, *d, *d], &f [*e, *e, *e, *e, *e, *e, *e, *e, *e], &g [*f, *f, *f, *f, *f, *f, *f, *f, *f], &h [*g, *g, *g, *g, *g, *g, *g, *g, *g], &i [*h, *h, *h, *h, *h, *h, *h, *h, *h]]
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

kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "irr"
figure = "conv.irr_db"
min = 40

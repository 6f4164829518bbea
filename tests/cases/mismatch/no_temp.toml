[[corner]]
name = "tt"
temp = 27

[[corner]]
name = "fast_cold"
res = "bcs"
cap = "bcs"

[[corner]]
name = "tt"
temp = 27

[[corner]]
name = "slow_hot"
temp = 125
res = "wc"
cap = "wcs"

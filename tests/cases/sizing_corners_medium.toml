[[corner]]
name = "tt_rc"
process = "tt"
vdd = 1.8
temp = 27
res = "medium"
cap = "high"

[[corner]]
name = "ss_r_high"
process = "ss"
vdd = 1.62
temp = 85
res = "high"

[[corner]]
name = "odd"
process = "xx"
vdd = 1.8
temp = 27

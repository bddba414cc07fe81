# All five groups of cap_array with a few units each, for the netlist sum test
primitive = "mim_array"

[unit]
w = 6.0
l = 6.0

[groups]
ci = 1
ck = 2
cf0 = 2
cf1 = 3
cs = 1

[placement]
rows = [
    "- ck cf0 cf1 ci cf1 cs cf1 cf0 ck -",
]

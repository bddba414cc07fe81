# Two groups of the full-size unit, for the netlist sum test
primitive = "mim_array"

[unit]
w = 6.0
l = 6.0

[groups]
ci = 1
ck = 2

[placement]
rows = [
    "- ci ck ck -",
]

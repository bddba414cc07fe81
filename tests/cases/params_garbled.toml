primitive = "mim_array"

[unit]
w = 6.0
l = 6.0

[groups
ci = 2
ck = 4

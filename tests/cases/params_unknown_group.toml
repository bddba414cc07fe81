# cx is placed but has no count
primitive = "mim_array"

[unit]
w = 6.0
l = 6.0

[groups]
ci = 2
ck = 4

[placement]
rows = [
    "ck ci ck",
    "-  cx -",
    "ck ci ck",
]

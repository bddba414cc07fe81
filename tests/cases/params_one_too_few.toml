# the grid holds three ck units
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
    "-  -  -",
    "-  ci ck",
]

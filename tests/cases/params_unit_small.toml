primitive = "mim_array"

[unit]
w = 1.5
l = 6.0

[groups]
ci = 2
ck = 4

[placement]
rows = [
    "ck ci ck",
    "-  -  -",
    "ck ci ck",
]

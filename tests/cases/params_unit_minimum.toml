primitive = "mim_array"

[unit]
w = 2.0
l = 2.0

[groups]
ci = 2
ck = 4

[placement]
rows = [
    "ck ci ck",
    "-  -  -",
    "ck ci ck",
]

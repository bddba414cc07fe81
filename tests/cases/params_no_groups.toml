primitive = "mim_array"

[unit]
w = 6.0
l = 6.0

[placement]
rows = [
    "ck ci ck",
    "-  -  -",
    "ck ci ck",
]

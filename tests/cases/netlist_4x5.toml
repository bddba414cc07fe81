# A smaller array with its own unit and groups, for the netlist test
primitive = "mim_array"

[unit]
w = 4.0
l = 5.0

[groups]
ca = 2
cb = 5

[placement]
rows = [
    "cb ca cb -",
    "-  cb -  cb",
    "-  ca cb -",
]

"""SKY130 layout primitives and the negative beta-map converter built from them."""

"""klayout.db generators of the primitives and cells."""

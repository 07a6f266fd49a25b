"""Layout primitives and the read circuit built from them."""

"""Benches that put the cells in the context where the slice uses them."""

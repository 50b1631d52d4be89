"""Characterisation of the row cells into Liberty."""

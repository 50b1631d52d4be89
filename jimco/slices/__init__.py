"""The slices, by name."""

from jimco.slices import c52, fa

SLICES = {module.NAME: module for module in (fa, c52)}

"""The slices, by name."""

from jimco.slices import c52, fa, support

SLICES = {module.NAME: module for module in (fa, c52)}

# Slices without logic, which are drawn and signed off but not characterised
SUPPORT = support.SLICES

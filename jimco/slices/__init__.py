"""The slices, by name."""

from jimco.slices import fa

SLICES = {module.NAME: module for module in (fa,)}

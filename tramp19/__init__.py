"""Measurements and sizing tables of the tramp19 power amplifier."""

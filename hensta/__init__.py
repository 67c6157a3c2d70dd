"""Measurements for the Hensta DAC benches."""

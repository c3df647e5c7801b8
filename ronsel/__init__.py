"""Ronsel: sorting, count path, measurements and benches of the 8-bit current-steering DAC."""

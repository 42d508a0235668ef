"""Stimulus and measurements of the tuplatch benches."""

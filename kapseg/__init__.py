"""Measurements and bench post-processing for the Kapseg reference."""

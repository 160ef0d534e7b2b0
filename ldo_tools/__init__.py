"""Measurements and post-processing for the aarripple-ldo testbenches."""

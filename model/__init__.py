"""Small-signal and DC model of the aarripple-ldo regulator."""

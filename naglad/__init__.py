"""Naglad measurements on ngspice raw files."""

"""Measurement code of rocca-tally: decimation, tracking error, power, counts and node capacitance."""

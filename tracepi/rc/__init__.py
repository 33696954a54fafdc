"""Wire RC: the SPEF reader, admittance moments, the pi and the effective capacitance."""

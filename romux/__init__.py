"""romux: 2:1 and 4:1 selection cells on IHP SG13G2, compared on standby leakage."""

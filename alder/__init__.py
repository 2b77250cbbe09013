"""alder-isle: a standard-cell generator for IHP SG13G2 input-isolating multiplexers."""

"""thresh-capture: Schmitt-input cells for IHP SG13G2."""

"""Bupal: CPL arithmetic cells for IHP SG13G2."""

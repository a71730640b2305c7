"""Pennant-APC: Python side of the automatic laser power control IP (gm/ID tables, trim, model)."""

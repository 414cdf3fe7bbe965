"""Birga's own Python: the production trim, the measurements, and the bench drivers."""

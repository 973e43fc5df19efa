"""Measurements of the ennsar3b converter's simulated records."""

"""Measurements and behavioural model of the spruce-ring mixer."""

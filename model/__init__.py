"""Behavioural model of the baftrim loop."""

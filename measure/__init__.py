"""Measurement code for the baftrim benches."""

"""Measurement code of the readout column's benches."""

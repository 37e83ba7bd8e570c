"""Measurement code for the Kurib benches."""

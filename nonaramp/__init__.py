"""Measurement, trim search and model code for the Nonaramp oscillator."""

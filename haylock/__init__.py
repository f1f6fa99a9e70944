"""Measurement code of the Haylock track-and-hold channel."""

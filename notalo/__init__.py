"""Notalo measurement, extraction and trim code."""

"""Measurement code of the glosar converter."""

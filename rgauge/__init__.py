"""Raven-Gauge measurement code."""

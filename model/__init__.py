"""Drytwin behavioural model and measurement code."""

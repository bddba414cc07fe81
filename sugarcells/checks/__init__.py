"""Checks on the figures that signoff measures."""

"""Kuslo bench and model code."""

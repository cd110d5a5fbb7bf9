"""Etaq measurement and model code."""

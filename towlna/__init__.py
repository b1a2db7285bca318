"""Measurement and design code of the towlna LNA."""

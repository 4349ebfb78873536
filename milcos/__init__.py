"""Sizing tool and generators for the pierce_xo crystal oscillator."""

"""Benches that sign-off runs as commands, and the studies run through make."""

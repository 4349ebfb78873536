"""Simulation: ngspice runs, corners, envelopes and the pass-by-pass settling of the block."""

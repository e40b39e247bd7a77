"""Noise immunity: glitch truth (widths, curves, shapes), device sweeps, the screening rules."""

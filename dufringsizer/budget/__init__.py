"""Noise budget of the first integrator: kT/C sizing, switch and amplifier noise, trnoise sources."""
from dufringsizer.budget.benches import BenchError, Capacitors  # noqa: F401

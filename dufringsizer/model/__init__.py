"""Phase-level behavioural model of the noise-coupled delta-sigma loop."""

from dufringsizer.model.loop import (FirstIntegrator, Loop, ModelError, Result, Stimulus, check_loop,
                                     load_loop, simulate)

__all__ = ["FirstIntegrator", "Loop", "ModelError", "Result", "Stimulus", "check_loop", "load_loop",
           "simulate"]

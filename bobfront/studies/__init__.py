"""Runners that render the cells and benches and simulate them: the design studies and the larger Monte Carlo."""

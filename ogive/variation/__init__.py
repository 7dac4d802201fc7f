"""Device mismatch and Monte Carlo samples of the characteriser."""

"""Relaxation-oscillator PLL on IHP SG13G2: benches, measurements and loop model."""

"""lolatch: a dual-supply, level-shifting dynamic flip-flop on IHP SG13G2.

The package drives the benches (ngspice on xschem netlists), measures the figures of
Chao & Johnston's analysis, and checks them against the one specification table.
"""

__version__ = "0.1.0"

"""Cell characterisation in ngspice."""

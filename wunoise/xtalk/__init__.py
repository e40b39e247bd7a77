"""The crosstalk glitch check: SPEF, victim nets in ngspice, table and SPICE verdicts."""

"""The crosstalk glitch check (issue 18): SPEF, victim nets in ngspice, table and SPICE verdicts."""

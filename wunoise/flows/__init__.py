"""Flows: the orchestrators that chain the stages (study, keeper sweep, rings, corners, bench)."""

"""Liberty: the writer and the checks of what it wrote."""

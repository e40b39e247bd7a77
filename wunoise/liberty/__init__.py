"""Liberty: the writer, the checks of what it wrote, and planted faults for those checks."""

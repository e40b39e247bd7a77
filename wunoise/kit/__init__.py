"""The kit and its netlists: the PDK, cell subckts and variants, the netlist graph, held states."""

"""External EDA tools the checks call: OpenSTA and Yosys, and their Tcl scripts."""

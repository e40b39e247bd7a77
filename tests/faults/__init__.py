"""Deliberate test faults, all of them here and none in wunoise/.

Faults in data write wrong copies of files (a Liberty, a netlist, a SPEF) or edit netlist text
the product generated; the test hands them to the unchanged product through its ordinary
inputs. A bug in the product's code is a *.patch here, applied to a temporary copy of wunoise/
and run there (patched.py). Each module and patch says which fault it plants; the tests that
use them assert which check catches it, by value.
"""

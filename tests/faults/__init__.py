"""Deliberate test faults in data: wrong copies of files wunoise wrote (never the product's code).

Each module says which fault it plants; the tests that use them assert which check catches it.
"""

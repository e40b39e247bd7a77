"""Deliberately wrong data for the tests: copies of our Liberty and netlists made wrong in one
known way, each of which a check must catch by name (never used by the product)."""

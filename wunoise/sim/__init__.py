"""Simulation: deck templates (decks/*.sp), the ngspice engine and the deck-hash cache."""

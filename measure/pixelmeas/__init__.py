"""Figures of the sabcountpixel benches, computed from the tables the decks write."""

"""Placed and routed blocks of exlatch cells."""

"""Placement and routing of the read circuit from the primitives."""

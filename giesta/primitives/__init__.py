"""Primitives: guard ring, dummy row and current mirror on laygo2."""

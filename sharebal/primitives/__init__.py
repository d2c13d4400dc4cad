"""Primitives (each returns a Block): guard ring, ratioed mirror, BJT array; common-centroid rule."""

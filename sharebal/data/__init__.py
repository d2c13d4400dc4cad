"""Data files of sharebal: generated tables, each with its generator named in its first line."""

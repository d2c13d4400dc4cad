"""Views of blocks for hand-over and documentation (pictures now; LEF, symbol, model later)."""

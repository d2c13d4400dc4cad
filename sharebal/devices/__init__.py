"""Devices drawn with klayout.db: MOS (multi-finger), pnp_05v5, taps."""

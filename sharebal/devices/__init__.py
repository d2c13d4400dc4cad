"""Devices drawn with klayout.db: MOS (multi-finger, pfet_lvt too), pnp_05v5, MiM capacitor, taps."""

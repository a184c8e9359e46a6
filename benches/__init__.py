"""Transistor benches of the slice, each run as `python3 benches/NAME.py`; signoff/tx_slice.toml runs its own."""

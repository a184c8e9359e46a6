"""cocotb case modules of the logic and their runner (Icarus)."""

"""Python link model of the transmitter slice: sense path, bit-by-bit link and far end."""

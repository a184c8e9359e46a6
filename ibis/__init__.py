"""IBIS-AMI model of the transmitter slice: its generator, the AMI executable's source and its checks."""

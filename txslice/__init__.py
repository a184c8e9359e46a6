"""Shared code of the benches and the model: the slice's constants (slice), the ngspice runner (spice), waveform
measurements (measure), bench stimulus (stimulus), plots (plots), threshold mismatch (mismatch), the channels'
targets and checks (channel) and the lane's aggressors as Thevenin sources (aggressor)."""

"""vane-quad phase-domain model and waveform measurements."""

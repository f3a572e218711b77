"""HAMIC measurement code: reduces the benches' waveforms to the figures that signoff judges."""

"""Measurements on the channel's simulated waveforms."""

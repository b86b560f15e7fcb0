"""Waveform measurements."""

"""Waveform measurements and result tables for the vane-quad benches"""

"""Measurement and run helpers for the trimsar converter benches."""

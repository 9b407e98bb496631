"""Upset-hardening study benches."""

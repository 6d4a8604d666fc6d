"""Pulse measurements for osage-pulse benches."""

"""SRAM benches."""

"""OPHLO coil package."""

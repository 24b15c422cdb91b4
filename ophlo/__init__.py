"""OPHLO's own measurement code: waveform figures, loop gain and trim selection.

Each function here is product code with tests under tests/. None of it judges a row of the
OPHLO specification: `signoff` does that from the figures these functions print.
"""

"""Pixel block: 7T global-shutter pixel with in-pixel CDS on a floating storage gate."""

"""Trip points, hysteresis and trimmed spread of HOHTA from its block fits."""

"""OSS-Skewring model, measurement and threshold code."""

"""Pantas sizes the sampler of a burst-mode radar receiver."""

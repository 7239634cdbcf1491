"""Hand equations of the track-and-hold, one module for each circuit part."""

"""chelm: cell characteriser."""

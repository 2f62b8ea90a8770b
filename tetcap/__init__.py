"""tetcap measurement scripts."""

"""Layout generation."""

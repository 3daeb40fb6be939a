"""Layout generation: placement (place), routing (route), geometry (geometry), .mag writer (mag)."""

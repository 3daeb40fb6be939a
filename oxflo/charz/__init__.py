"""Cell characterisation."""

"""shrewchop measurement and model code."""

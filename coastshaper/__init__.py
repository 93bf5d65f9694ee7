"""Coast-Shaper measurements and model."""

"""peak-damper cell library for IHP SG13G2."""

"""Design runs: kit tables and the gain-plane embedding."""

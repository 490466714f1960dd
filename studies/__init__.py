"""Studies on the committed design point."""

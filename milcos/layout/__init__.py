"""Layout generators: Magic Tcl written from the design point."""

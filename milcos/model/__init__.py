"""The tool's models of the core and its bias, and their proof against ngspice."""

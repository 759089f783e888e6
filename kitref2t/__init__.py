"""kitref2t: measurements and tools for the cascoded 2-T voltage reference."""

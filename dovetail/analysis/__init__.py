"""Hand analysis of the bias tile: thesis recomputation, Banba core design, kit-model checks."""

"""stqa: checks that a cell drops into a 3.78 um sg13g2_stdcell row beside the kit's own cells."""

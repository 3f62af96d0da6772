"""Wire reduction: Elmore, AWE, PRIMA, hierarchical PRIMA and IEKS Norton currents."""

"""Reduction methods (architecture section 6): Elmore now; AWE, PRIMA, hierarchical PRIMA later."""

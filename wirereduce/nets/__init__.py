"""Net generators (architecture section 8.1): H-tree, random branch tree, RLC mesh."""

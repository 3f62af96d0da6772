"""Net generators: H-tree, random branch tree, RLC mesh and supply grid."""

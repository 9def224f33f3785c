* top level
.include $ROOT/tests/cases/deck_leaf.spice
r1 a b 1k

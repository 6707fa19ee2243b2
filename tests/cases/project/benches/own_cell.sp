test deck: includes a leaf cell of its own
.include benches/leaf.inc
.end

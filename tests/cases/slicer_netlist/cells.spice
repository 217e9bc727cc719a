* the cells of a bench
.include "pair.spice"

* charge drawn from the supply
* The mirror of the supply current charges 1 nF, so v(charge) reads 1 V for each nC
* drawn. The solver integrates it on its own points, so a narrow spike between two
* points of the output grid still counts once, at its true area. The .ic holds the
* node at zero through the operating point, where it has no other DC path.
fcharge charge 0 vsupply 1
ccharge charge 0 1n
.ic v(charge)=0

* A subcircuit whose port list and an instance run onto continuation lines
.SUBCKT Top A B
+ C
X1 a
+ b c Leaf
.ends Top
.subckt leaf p q r
R1 p q 1k
.ends leaf

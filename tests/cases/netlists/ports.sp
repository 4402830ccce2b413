* instances of a three-port cell, one short of a node

.subckt cell a b c
R1 a b {1k*res_scale}
R2 b c {1k*res_scale}
.ends cell

Xgood n1 n2 n3 cell
Xshort n1 n2 cell
Xlong n1 n2 n3
+ n4 cell

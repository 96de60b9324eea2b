* a ladder holding a behavioural source must be refused
.subckt bad a b gnd
R1 a b 20
E1 b gnd a gnd 0.5
C1 b gnd 1e-12
.ends bad

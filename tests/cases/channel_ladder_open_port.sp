* a ladder whose port b is never connected must be refused
.subckt bad a b gnd
R1 a m 20
C1 m gnd 1e-12
.ends bad

* a ladder cut short (no .ends) must be refused
.subckt bad a b gnd
R1 a b 20
C1 b gnd 1e-12

* garbled ladder: a value that is not a number must be refused
.subckt bad a b gnd
R1 a b 20ohm_x
C1 b gnd 1e-12
.ends bad

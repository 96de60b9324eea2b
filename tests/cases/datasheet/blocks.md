# Blocks, ports and conventions

A short note before the tables.

## Conventions

| block | not this one | |
|---|---|---|
| x | y | z |

## Ports

The ports of each block, in netlist order.

| block | ports (in order) | function |
|---|---|---|
| slicer | inp inn clk trp trn q qb vdd vss | StrongARM |
| trim_dac | iref t0 t1 t2 t3 t4 t5 trp trn vdd vss | offset binary |

### Notes on the ports

| block | note |
|---|---|
| slicer | a note table under a sub-heading |

## A section added later

| addr | not the register map |
|---|---|
| 9 | elsewhere |

## Logic (rtl/)

| module | clock | function |
|---|---|---|
| seq | clk_cfg | trim, centre and align |

The register map follows.

| addr | name | bits |
|---|---|---|
| 0 | CTRL (rw) | 0 start |
| 1 | STATUS (ro) | 0 busy |

## Rules from the design review

Nothing here.

# Coil corner parameter lost in ngspice

## Failure

The first coil subcircuit scaled its inductance by the global parameter `coil`. Every deck that used it stopped before simulation with `Undefined parameter [coil]` (tt, a single-point version of benches/vco.sp, schematic).

## Cause

ngspice keeps subcircuit names and parameters in one symbol table. Once a subcircuit named `coil` is instanced, the name refers to the subcircuit and the parameter of the same name can no longer be read anywhere in the deck, including inside the subcircuit and in a `.param` line that copies it.

## Fix

The coil takes its corner from `wire`, which moves with `coil` at every corner (0.9, 1.0 and 1.1 against 0.97, 1.0 and 1.03), as `1 + 0.3*(wire - 1)`. Note that a run which sets `coil` alone, without `wire`, has no effect on the coil. A lasting fix needs either a different name for the parameter or for the subcircuit.

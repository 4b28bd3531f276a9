# Coil corner parameter lost in ngspice

## Failure

The first coil subcircuit scaled its inductance by the global parameter `coil`. Every deck that used it stopped before simulation with `Undefined parameter [coil]` (tt, a single-point version of benches/vco.sp, schematic).

## Cause

ngspice keeps subcircuit names and parameters in one symbol table. Once a subcircuit named `coil` is instanced, the name refers to the subcircuit and the parameter of the same name can no longer be read anywhere in the deck, including inside the subcircuit and in a `.param` line that copies it.

## Fix

The coil subcircuit is named `tankcoil`, so the corner parameter `coil` keeps its own name and scales the inductance directly (0.97, 1.0 and 1.03 at ff_cold, tt and ss_hot). A scaling by `wire` served in the first cut and was dropped with the rename.

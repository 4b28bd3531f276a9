# Pump bench time step and bias

## Failure

The first pump bench (a plain deck, benches/pump.sp) ran its transients with a 40 ps largest step and fed the pump and the window comparators from an ideal 20 uA source through an hv PMOS mirror, with vmid, vlo and vhi from ideal sources. Its net charge followed the step more than the circuit: with the step limited to 5 ps the same deck moved net_charge_fc by up to 0.8 fC (doc/notes/pfd-reset-stress.md).

## Cause

The up and down currents reach the output within a few tens of picoseconds of each reset edge, and the pump's output current then swings between -83 and +59 uA for about 500 ps (tt, code 0). A 40 ps step samples that swing too coarsely, and the charge it integrates is off by a good share of the 0.2 to 0.6 fC that is left over a cycle.

## Fix

The pump bench (benches/pump.py) now runs its pump transients with a 10 ps largest step. The bias block feeds every 20 uA input and gives vmid, vlo and vhi, with its unused outputs sunk in diodes as their blocks would. The VCO's varactors, with the VCO off, load vctrl as in the loop.

The step was chosen against 1 ps, 5 ps and 20 ps runs of the same pump transient at tt (band 6, the filter started
at 0.507 V, schematic). Net charge a reference cycle, in fC, over cycles 10 to 20:

| Largest step | Code 0 | Code 3 | Code 7 |
|---|---|---|---|
| 1 ps | 0.6146 | 0.1975 | -0.1668 |
| 5 ps | 0.6141 | 0.1949 | -0.1709 |
| 10 ps | 0.6124 | 0.1877 | -0.1858 |
| 20 ps | 0.6046 | 0.1596 | -0.2482 |

The 10 ps step was then checked against 1 ps at the other corners, at the lock point that the bench finds there:

| Corner | Lock point | Code 0, 1 ps and 10 ps | Code 3 | Code 7 | net_charge_fc, 1 ps and 10 ps |
|---|---|---|---|---|---|
| ss_hot | band 1, 0.4913 V | 0.0533, 0.0679 | -0.3130, -0.2985 | -0.5624, -0.5533 | 0.5624, 0.5533 |
| ff_cold | band 13, 0.6236 V | 1.1512, 1.1564 | 0.6552, 0.6532 | 0.1868, 0.1698 | 1.1512, 1.1564 |

At 10 ps every code lies within 0.019 fC of its 1 ps figure at every corner, and net_charge_fc within 0.009 fC,
against the 0.05 fC allowed. The ripple at 500 MHz moves by under 1.2%. A 10 ps run of 42 ns takes about 4,500
time points and 42 s of CPU, against 42,000 points and 300 s at 1 ps. The comparison runs called the bench's pump
transient (pump_run in benches/pump.py) with the step given, one run a code, outside the bench's own sequence.

# Coarse trim code 96 above the dividers' limit at ss_hot

## Failure

On the tables that the locktime bench makes from its own runs, the logic bench's case dividers_ss_hot fails. Its
dividers drop cycles above 4.3 GHz at ss_hot, with a 510.4 MHz reference. The coarse search counts code 96, which
runs at 4.351 GHz at ss_hot (run code of the ss_hot table, locktime bench on this branch, schematic). The search then
reaches 6.067 GHz at code 127, ends with trim_end on each attempt and sets fail after three restarts (flags 0x44,
logic bench on this branch, model around the logic). On the tables of commit ac96064, code 96 read 3.41 GHz at
ss_hot and the case passed with its highest ring at 4.178 GHz.

## Cause

Since commit ac96064 the ILFD's fixed ring capacitor went from 85 to 60 fF a side, so that the drawn ring reaches
4 GHz at ss_hot, and its bias gained a PTAT share. The schematic's ring at ss_hot now runs at 3.41 GHz at code 64 and
4.35 GHz at code 96, so the coarse search's fastest code lies above what the dividers count at ss_hot. Which of the
two changes moved it most has not been run apart.

## Fix

Not fixed. The coarse codes, the coarse search's order or a faster first CML divider must keep every code that the
search counts below the dividers' limit at ss_hot (pending row review-s2).

## On the drawn ILFD

With the drawn ILFD's extraction in the locktime bench's runs, its wiring and well junctions slow the ring: code 96
runs at 3.555 GHz at ss_hot (4.351 GHz on the schematic), and the target lies near code 110. In dividers_ss_hot, with
the 510.4 MHz reference, the fastest ring that the search visits is 4.147 GHz, below the dividers' 4.3 GHz, and the
case passes (logic bench on the tables that make tables wrote for the 24.4k fine DAC with its 0.25 pF capacitor).
Nothing in the search or the dividers changed, so the 3.6% margin rests on the drawn ring's speed, and the pending row
review-s2 is taken off for it.

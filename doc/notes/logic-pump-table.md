# Pump-current table at ff_cold

## Failure

The pump-current table holds Icp x Kvco within 5.5% of its mean across the sixteen bands at tt and 6.3% at ss_hot, but
10.2% at ff_cold (each band's mean gain over 0.30 to 0.85 V, vco bench of the signoff run of commit ac96064,
schematic).

## Cause

The table follows the gain's spread across bands at tt (517 to 328 MHz/V). At ff_cold the gain varies less (475 to
364 MHz/V), so the table overcorrects at the band ends.

## Fix

Not fixed. The table is a register override, so a corner-aware choice, for example from the band's count slope, can
replace it.

# Pump-current table at ff_cold

## Failure

The pump-current table holds Icp x Kvco within 5.5% of its mean across the sixteen bands at tt and 6.3% at ss_hot, but
10.2% at ff_cold (each band's mean gain over 0.30 to 0.85 V, vco bench of the signoff run of commit ac96064,
schematic).

## Cause

The table follows the gain's spread across bands at tt (517 to 328 MHz/V). At ff_cold the gain varies less (475 to
364 MHz/V), so the table overcorrects at the band ends.

## Fix

The table graded the wrong quantity. It followed each band's mean gain over the whole pump window, which spans
10.9 to 13.1 GHz at tt, while the loop only ever locks a band inside 11.75 to 12.25 GHz. There the gain at the lock
point is set by the varactor's vctrl and is about the same in every band that serves the range. The graded table
also gave the ff_cold bands the largest code, where the pump's current is already 16% above tt. The table now holds
one code for every band and is generated once for the logic and the benches (doc/calibration.md, pump table).

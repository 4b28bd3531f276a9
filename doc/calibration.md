# Calibration and lock

The calibration logic runs on the reference divided by four and sets the ILFD trim, the VCO band and the pump current
before it releases the loop. This page gives the rules that the logic must follow. The logic itself is not built
yet, so these rules are listed in `signoff/pending` with the cases that test them. The loop and ten-cycle benches
already apply the trim, band and pump-current rules on transistors at their corner (`benches/calibrate.py`), with the
frequencies read from short simulations instead of counts.

## Sequence

| Step | What happens | Budget |
|---|---|---|
| Wait for pgood | The regulator in range and the bias ready. A late vin only delays the sequence. | 2.0 us |
| Trim search | VCO tail off (vco_en low), so the ring free-runs. fb is counted against the reference, which puts the ring at eight times the reference. Two coarse bits with 200 ns windows, then five fine bits with 800 ns windows. The search ends on the nearer of its last two codes. | 5.6 us |
| Band search | vco_en high, pump off, vctrl preset to vmid. A successive approximation over the four band bits with 400 ns windows, each probe checked for ILFD lock. | 3.6 us |
| Pump current | icp follows the band, so that Icp x Kvco stays within 10% of 200 uA x 350 MHz/V. | none |
| Release and band step | The preset is released. After 1.2 us vwin is read, and the band is stepped toward the centre at most twice. | 3.0 us |
| Lock | The PFD lock window stays quiet for 256 reference cycles. | 1.7 us |

## Rules

Counts carry one count of quantisation, so every comparison of counts tolerates one count. The fb-domain divider runs
on the falling edge of fb, and its Gray count reaches the logic through two flip-flops. A window that reads under half
its target means that fb is absent, which stops the sequence and sets a flag.

A search that ends on code 0 or 127 while still more than one count from its target is a calibration failure. So is
an end band with vctrl against the edge of the pump window after the release.

An ILFD probe is valid only if the ring is locked to the VCO. Each probe is counted at the calibrated trim and again
at a second trim code toward the middle of the code range. Counts within one of each other mean lock. The second code
must move a free-running ring by at least three counts in the window at every corner, so that a free-running ring
never passes the test. With 400 ns windows (100 counts of fb/2, 1% a count) that is a move of at least 3% in ring
frequency. The ilfd bench prints the trim step at each corner, from which the number of codes follows.

When a probe finds the ILFD unlocked, the band search has no direction from the count alone. The probe is then
repeated with the trim moved about 5% down and then about 5% up. The side on which the ring locks tells whether the
VCO is high or low, the trim is restored, and the search goes on in that direction. The extra windows must fit within
the 20 us lock-time budget.

The inner vwin window (0.38 to 0.77 V) only chooses a band after the release. Loss of lock and end-band failure are
judged against outer thresholds near 0.30 and 0.85 V. When neither neighbouring band would bring vctrl inside the
inner window, the current band is kept as long as vctrl is inside the outer thresholds. The vwin block has the inner
thresholds only, so the outer pair is still to be added.

Loss of lock is a vwin flag against the outer thresholds held for a window, a lock-window flag in most of 16
reference cycles, or a count more than one off. It restarts the whole sequence from the trim search, at most three
times before a failure flag stays set.

## Codes picked on transistors

These codes were picked by `benches/calibrate.py` in the cycles and loop benches at each corner (schematic). The
calibrated vctrl and Kvco come from short runs of the oscillator deck with vctrl held by an ideal source. The lock
point is then found in the whole deck with the filter held, after the oscillators are preset to their running state,
and the filter is preset to it.

| Corner | Trim | Ring at trim (GHz) | Band | Calibrated vctrl (V) | Kvco there (MHz/V) | icp | Lock point (V) | Kvco at the lock point (MHz/V) |
|---|---|---|---|---|---|---|---|---|
| tt | 69 | 4.012 | 6 | 0.497 | 601 | 0 | 0.5047 | 336 |
| ss_hot | 108 | 4.003 | 1 | 0.479 | 615 | 0 | 0.4620 | 337 |
| ff_cold | 17 | 4.010 | 13 | 0.615 | 563 | 0 | 0.6284 | 392 |

The two Kvco columns differ because an ideal source on vctrl also shorts the varactor's RF current, while in the
loop that current flows through C3 and R3. The pump-current rule takes the first, so it picks code 0 (140 uA at tt) at
every corner. The model bench takes the local gain at each lock point from runs with vctrl held, as the pump rule
does (doc/notes/model-lock-point-gain.md).

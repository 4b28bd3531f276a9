# Outer vwin comparators

## Design

The vwin block carries two more comparators on vctrl for the logic's outer flags. outer_low is high while vctrl is
below about 0.30 V and outer_high is high while it is above about 0.85 V. The inner comparators and their levels are
unchanged.

| Port | Direction | Description |
|---|---|---|
| outer_low | output | vctrl below the 0.30 V level, on vdd |
| outer_high | output | vctrl above the 0.85 V level, on vdd |

The two ports follow the existing ones at the end of the port list.

The outer levels come from a 5 uA ladder of rppd inside vwin, 656.8 squares of the bias ladder's width with taps at
231.8 and 595.6 squares. A small amplifier (NMOS pair on a 5 uA tail from the bias diode, PMOS source) holds the
595.6-square tap at vhi, so each outer level is vhi times an rppd ratio and follows the inner levels over the corners.
A 0.5 pF Miller capacitor with a 14k nulling resistor stabilises that loop. In a hand-run deck with a 1 uA kick into
the ladder top for 300 ns, the top moved by at most 30 mV and came back within 1 mV of its final value in 21 to
70 ns (tt, ss_hot and ff_cold, schematic).

Each outer comparator is a pair at the inner pair's current density (PMOS for 0.30 V, NMOS for 0.85 V) with a mirror
load, followed by a second gain stage at the load's density and kit inverters. The second stage turns where the pair
balances, so the flag does not depend on the inverter's threshold. The block draws 54.3 uA from vdd at rest at tt,
against 31.2 uA before (vwin bench at tt, hand-run with the previous block). The 20 uA of ib comes from vin through
the bias block and is not counted.

## Results

The vwin bench (`signoff sim signoff/txclk.toml vwin --corner CORNER`, schematic of bias and vwin) sweeps vctrl from
0.25 to 0.95 V and back at 10 mV/us with the bias block feeding ib, vlo and vhi. A threshold is the vctrl at which a
flag crosses vdd/2. Rising and falling are the directions of vctrl. The offset is the mean of the two against the
level that the comparator sees (vlo, vhi or the ladder tap).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| outer_low threshold, rising / falling (V) | 0.2998 / 0.2994 | 0.3003 / 0.2998 | 0.2990 / 0.2987 |
| outer_low error from 0.30 V (mV) | -0.39 | 0.05 | -1.16 |
| outer_low offset from its tap (mV) | -0.09 | -0.14 | -0.06 |
| low threshold, rising / falling (V) | 0.3751 / 0.3749 | 0.3782 / 0.3780 | 0.3715 / 0.3714 |
| high threshold, rising / falling (V) | 0.7714 / 0.7712 | 0.7706 / 0.7705 | 0.7720 / 0.7719 |
| outer_high threshold, rising / falling (V) | 0.8497 / 0.8492 | 0.8509 / 0.8502 | 0.8477 / 0.8472 |
| outer_high error from 0.85 V (mV) | -0.53 | 0.55 | -2.53 |
| outer_high offset from its tap (mV) | 0.23 | -0.09 | 0.48 |
| Largest spread between rising and falling (mV) | 0.55 | 0.70 | 0.54 |
| vdd current at rest / averaged over the sweep (uA) | 54.3 / 52.5 | 47.4 / 46.2 | 65.7 / 62.0 |
| Flag delay, vctrl stepped 0.25 to 0.95 V and back, outer_low / outer_high (ns) | 3.3 / 4.6 | 4.4 / 5.9 | 2.6 / 3.9 |
| lv stress bound, highest less lowest node of the block (V) | 1.205 | 1.147 | 1.264 |

Every flag changes exactly twice over the sweep at each corner. The block has no designed hysteresis, and the spread
between rising and falling comes from the comparators' delay at small overdrive.

The inner thresholds did not move. A DC sweep of vctrl in hand-run decks at tt, ss_hot and ff_cold gave the same low
and high thresholds with the previous block and with this one to within 0.2 uV.

Mismatch, noise and a vdd ramp have not been run on the outer comparators.

## Failures

### Level from a copy of the bias current

The first ladder took a 5 uA copy of the pb line into 653.9 squares. Its levels read 0.317 and 0.897 V at tt, 0.305
and 0.863 V at ss_hot, 0.333 and 0.942 V at ff_cold (hand-run of benches/vwin.sp, schematic). The copies sit at other
drain voltages than their diodes, and at L = 1 um that moves the current. An NMOS copy of the 20 uA diode with 0.6 V on its
drain, against the diode's 0.41 to 0.47 V, carried 5.3%, 3.5% and 7.2% more at tt, ss_hot and ff_cold (hand-run). The fix is the loop that
holds a tap of the ladder at vhi, which leaves only the amplifier's offset (0.5 to 3.2 mV on the tap).

### Offset of a single stage

With each pair's output taken straight to an inverter, the outer_low offset was -6.5, -5.2 and -9.6 mV and the
outer_high offset 6.3, 12.5 and 7.8 mV at tt, ss_hot and ff_cold (DC sweep, hand-run, schematic). The output had to
move from the mirror's balance to the inverter's threshold, and at 0.85 V the NMOS pair has about 0.15 V across it
at ss_hot, so the gain is low. A wider PMOS load for more headroom made outer_high worse (23.3 mV at ss_hot), because
it moved the balance further from the inverter's threshold. The fix is the second stage at the load's density, which
brings every outer offset within 0.75 mV.

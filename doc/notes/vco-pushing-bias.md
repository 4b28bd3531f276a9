# VCO pushing from vdd18 through its bias ladder

## Failure

The VCO pushed by -337 MHz/V from vdd18 (vco bench at tt, band 6 at vtune 0.575 V, schematic, this branch's bench on
the block of commit a615065), and by -296, -306 and -316 MHz/V at the lock points of the model bench at tt, ss_hot
and ff_cold (CI run of f76f142). Through the regulator's 3.6 to 4.2% of the 10 MHz ripple this gave 0.88 to 1.06 ps
peak of supply-induced jitter, over the 1.0 ps limit at ff_cold, and the regulator's output noise carried 68 to 90%
of the random jitter's variance (doc/notes/vco-pushing-jitter.md).

## Cause

One resistor ladder from vdd18 set the bases (vbase), the replica switch's gate (vrep), the varactor gates (vvar)
and the band switches' rest level (vsw). Each tap was held in turn at its operating point by an ideal source while
vdd18 rose by 50 mV (hand-run deck built from benches/vco.sp, tt, band 6, vtune 0.575 V, schematic). The frequency
is read to 0.1 MHz, so each figure is good to about 2 MHz/V.

| Tap held | Frequency change for +50 mV | Pushing |
|---|---|---|
| none | -16.9 MHz | -339 MHz/V |
| vbase | -17.0 MHz | -341 MHz/V |
| vsw | -17.2 MHz | -345 MHz/V |
| vrep | -16.1 MHz | -323 MHz/V |
| vvar | no value: the raised run stopped with a time step too small | |
| all four | +0.2 MHz | +4 MHz/V |

vvar carries about -330 MHz/V (the varactor gain of about 580 MHz/V times the tap's 0.57 share of the rail), vrep
-16 MHz/V through the replica switch and the tail current, vsw +6 MHz/V, and vbase none that the runs resolve. The
tank, the coil and the other loads push by only +4 MHz/V.

## Fix

The varactor, replica and band-switch levels now come from a ladder of rppd fed by a copy of ib, and each tap is the
bandgap voltage times an rppd ratio, as ib is VBG over an rppd resistor in the bias block. The copy has the
reference diode's size, with a wide self-cascode on the same gate that holds its drain near 0.29 V, an hv NMOS
shield on vdd18 that keeps the lv pair below 1.5 V while ib is absent, and a 1:1 hv PMOS mirror of the bias block's
output size. The copy's source sits about 30 mV below the diode's (the replica switch's drop), so the ladder runs at
23.2 uA at tt. The copy's current moves by about 0.76% for each millivolt that this drop changes (gm/ID of 7.6), so a
change to the replica switch or the reference diode needs the ladder's lengths rescaled to hold the levels. The bases
stay on a divider of the rail with the old ladder's source resistance, since their level does not push.

The varactor level passes two sections of 200 kOhm and 8 pF (poles near 38 and 260 kHz). Two lv PMOS switches on en
short both resistors while the VCO is disabled, so the level has settled when the band search enables it after the
ring's trim.

Levels in the operating point of the vco bench deck (hand-run, schematic):

| Node | tt before | tt after | ss_hot before, after | ff_cold before, after |
|---|---|---|---|---|
| vbase | 1.4199 V | 1.4198 V | 1.2901, 1.2947 V | 1.5127, 1.5119 V |
| vrep | 1.1923 V | 1.1929 V | 1.0836, 1.1990 V | 1.2700, 1.2069 V |
| vvar | 1.0336 V | 1.0340 V | 0.9398, 1.0395 V | 1.1004, 1.0460 V |
| vsw | 0.2980 V | 0.2981 V | 0.2706, 0.2996 V | 0.3176, 0.3017 V |

The bench's vdd18 is 1.704 V at ss_hot and 1.883 V at ff_cold, and the old taps followed it, at ss_hot also loaded
by the larger base current at 125 C. In the loop the regulator holds vdd18 near 1.8 V at every corner, where the old
vvar would sit near 0.99 V at ss_hot and 1.05 V at ff_cold, so the VCO now runs some 20 to 30 MHz lower at ss_hot and
about the same at ff_cold for a given band and vctrl.

The vco bench's runs of the 48 points at tt (16 bands at vtune 0.30, 0.575 and 0.85 V) moved by -0.4 to 0.0 MHz.
The pushing figure is one more run of the band nearest 12 GHz at vtune 0.575 V with the supply 50 mV higher, one
transient beside the bench's 48, so the bench took 638 to 727 s of CPU a corner after the change.

| vco bench, schematic | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| fmin_ghz | 10.926 | 10.926 | 10.277 | 10.266 | 11.681 | 11.684 |
| fmax_ghz | 13.080 | 13.080 | 12.340 | 12.333 | 13.835 | 13.844 |
| band_overlap_pct | 43.196 | 43.192 | 34.083 | 38.219 | 40.797 | 43.102 |
| kvco (band) | 432.43 (6) | 432.43 (6) | 416.00 (2) | 455.43 (1) | 381.50 (13) | 397.88 (13) |
| pushing_mhz_per_v | -337.5 | -11.8 | -301.2 | -8.4 | -292.6 | -11.6 |

The before runs at ss_hot and ff_cold are the vco bench's deck as signoff wrote it for this branch at ff_cold, with
the block of commit a615065 put in by hand, and at ss_hot also that corner's model sections, temperature and
parameters. The after runs are of commit f58ae7a, whose ladder, mirror and levels are those of the final block with a single 100 kOhm,
5 pF section in place of the two sections. The final block at tt (commit 74c440a, with only comments changed
since) gives 10.926 to 13.080 GHz, 43.188% overlap, kvco 432.43 MHz/V in band 6 and -11.4 MHz/V of pushing, and
its 48 points lie 0 to 0.4 MHz below the old block's. The range at ss_hot and ff_cold moves because the bench's
vdd18 follows the vdd corner by 5% and the old levels followed it. The overlap at ss_hot rose from 34.1 to 38.2%.

The ladder draws 23 uA more from vdd18 through the mirror's diode, so the VCO draws 4.627 mA in band 0 at tt
(4.581 mA before).

The jitter bench on this branch (schematic, its estimate as at commit a615065) gives these figures. Those before are
from the CI run of f76f142.

| Jitter bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| pushing at the 12 GHz lock point | -4.8 MHz/V (-296 before) | -2.8 MHz/V (-306) | -14.4 MHz/V (-316) |
| band, vctrl at the lock point | 6, 0.506 V | 1, 0.526 V | 13, 0.621 V |
| sij_ps | 0.017 ps peak (0.895) | 0.012 ps peak (0.879) | 0.051 ps peak (1.063) |
| rj_ps | 0.409 ps rms (0.958) | 0.441 ps rms (1.098) | 0.236 ps rms (0.788) |

## Noise of the new level

The new level carries the bias block's current noise. A .noise run of the vco bench deck in its operating point at
tt (hand-run, schematic, bias block included, rail ideal) gives at the ladder tap 0.93 uV/rtHz at 100 kHz,
0.55 uV/rtHz at 1 MHz and 0.10 uV/rtHz at 4 MHz, mostly ib's own noise times the copy's gain. At vvar after the two
sections it is 281, 8.0 and 1.6 nV/rtHz. The old tap gave 37, 26 and 11 nV/rtHz in the same deck, without the rail's
noise, which the ideal source leaves out.

Taken through 585 MHz/V and the error transfer of a loop of the model's default filter at 4.5 MHz bandwidth, the new
level gives about 85 fs rms from 10 kHz to 100 MHz, against 94 fs for the old ladder's own noise. The jitter bench's
estimate does not hold this source, since its decks model the ladder as fed from a held rail, so this figure comes
from this note's runs alone.

In a 20 ns run at tt (band 6, vtune 0.575 V, schematic) ib rides 1.0 mV above its operating point and the tap
2.6 mV above it, still rising with vrep's 0.6 pF. Through the filter vvar takes that up over about 10 us, so the VCO
settles about 1.5 MHz or a little more below the frequency that the operating point gives, which the loop takes up
in vctrl. A run of 0.3 us, as the loop bench makes, sees about 2% of that step.

## Attempts

| Attempt | Figure (hand-run DC deck at tt, ladder current against vdd18) | Result |
|---|---|---|
| hv PMOS mirror of w=4u l=2u, self-cascode of w=8u | the diode node sat at 0.30 V with 1.5 V across the PMOS | too little headroom for the copy |
| hv PMOS of w=80u l=2u, self-cascode of w=8u | the copy's drain at 0.21 V, current 4.7% a volt of vdd18 | about -28 MHz/V left by estimate |
| self-cascode of w=32u | the copy's drain at 0.29 V, current 0.28% a volt | kept |
| one section of 100 kOhm and 5 pF (320 kHz) on vvar | 152 nV/rtHz at 1 MHz, about 0.61 ps rms by the estimate above | too much of the bias block's noise near the loop bandwidth |
| two sections of 200 kOhm and 8 pF | 8.0 nV/rtHz at 1 MHz, about 85 fs rms | kept |

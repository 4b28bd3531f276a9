# ILFD trim held across temperature

The ILFD is trimmed once with the VCO tail off, and the code is then held while the chip transmits. A die can be trimmed cold and warm up afterwards, or the reverse, so the ring must stay locked to the VCO at the held code from -40 C to 125 C. If it drifts out of its lock range, the transmit clock stops.

## Bias with a PTAT share

At a held code and a fixed tail current, the ring slows by about 0.11% a kelvin. The ILFD's reference current ib_ilfd therefore rises with temperature. It is 20 uA at 27 C, a third from the bandgap's core mirror and two thirds from a copy of the core's PTAT branch:

- Q3 shares the base and emitter of Q1, so its collector carries Q1's current, which is the core's PTAT share (delta VBE over R1, 3.3 uA at 27 C).
- Two stacked hv PMOS diodes take Q3's collector current. The lower one sits in its own n-well, so Q3's collector stays between 0.79 V and 0.97 V over temperature.
- The ILFD output is 0.68 of a core unit (6.8 uA) in parallel with four times the PTAT diode (13.3 uA).

The other nine outputs keep their devices and their mirror gate. Q3's base current is the only load that the new branch puts on the core, and it moves them by 0.1% at most:

| benches/bias.sp, schematic | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| each other output at 0.5 V (uA) | 20.135 | 20.129 | 18.038 | 18.019 | 22.492 | 22.491 |
| each other output at 1.5 V (uA) | 20.048 | 20.043 | 17.957 | 17.938 | 22.398 | 22.397 |
| vref (V) | 0.90026 | 0.90002 | 0.90506 | 0.90413 | 0.89727 | 0.89721 |
| vmid (V) | 0.57627 | 0.57611 | 0.57949 | 0.57890 | 0.57423 | 0.57419 |
| vfine, code 31 (V) | 0.97549 | 0.97523 | 0.98047 | 0.97946 | 0.97187 | 0.97181 |
| vin current (uA) | 383.6 | 386.8 | 343.3 | 351.0 | 428.9 | 428.5 |

The nine outputs (ib_vco, ib_div1 to ib_div3, ib_c2c, ib_cp, ib_vwin, ib_buf and ib_ldo) are equal to the printed digits in every run. The before columns are the same bench on the previous bias block. Each run took about 7 s of CPU a corner.

| Corner | ib_ilfd at -40 C (uA) | at 25 C | at 125 C | ib_vco at -40 C (uA) | at 25 C | at 125 C |
|---|---|---|---|---|---|---|
| tt | 17.26 | 20.12 | 24.38 | 20.29 | 20.13 | 19.69 |

These are from the tt run of benches/bias.sp (schematic), which prints both outputs at 0.5 V at the corner's temperature and at both ends of the range. Before the change, ib_ilfd followed the core mirror like ib_vco. At the corners' own temperatures ib_ilfd is 22.10 uA at ss_hot (18.04 uA before) and 19.19 uA at ff_cold (22.49 uA before).

## Bench

benches/ilfd_hold.sp runs the trim search of benches/ilfd.sp at one end of the temperature range and keeps the code it finds. At the other end it free-runs the ring at that code and then injects 11.75, 12.0 and 12.25 GHz through the same tank stand-in (0.5 V on each side behind 150 ohm). Two further points, 5% outside the VCO range (11.16 and 12.86 GHz), show how much margin is left. The bias current and vfine come from blocks/bias.sp, so they move with temperature as they do on the chip. The deck sets its own temperature between runs with `set temp`, so the corner gives only the models, supplies and wire loads:

    signoff sim signoff/txclk.toml ilfd_hold --corner tt

The ring counts as locked when 16 ring cycles after 5 ns span 48 injection cycles to within 0.1% in both 8-cycle halves. The bench has no row of the specification, and it takes about 10 minutes of CPU a corner.

## Results

The figures are from the runs of benches/ilfd_hold.sp (schematic) with the PTAT share in ib_ilfd. Every point locked in every run.

| Models | Trimmed at | Held at | Code | Ring at trim (GHz) | Ring held (GHz) | Drift (%) | 11.16 GHz | 11.75 GHz | 12.0 GHz | 12.25 GHz | 12.86 GHz |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 C | 125 C | 69 | 4.012 | 3.795 | -5.4 | locked | locked | locked | locked | locked |
| tt | 125 C | -40 C | 75 | 4.015 | 4.259 | +6.1 | locked | locked | locked | locked | locked |
| ss | -40 C | 125 C | 109 | 3.976 | 4.093 | +3.0 | locked | locked | locked | locked | locked |
| ss | 125 C | -40 C | 107 | 3.998 | 3.885 | -2.8 | locked | locked | locked | locked | locked |
| ff | -40 C | 125 C | 18 | 3.994 | 3.707 | -7.2 | locked | locked | locked | locked | locked |
| ff | 125 C | -40 C | 38 | 3.997 | 4.266 | +6.7 | locked | locked | locked | locked | locked |

The runs are at the tt, ss_hot and ff_cold corners of signoff, whose models, supplies and wire loads they take, and they took 577 s, 504 s and 632 s of CPU. With ss models the PTAT share slightly overcompensates, and with ff models it leaves a little more drift than at tt.

Before the change, the same bench at tt moved the search by 29 codes between the two ends (code 53 cold, code 82 hot). The cold trim slowed by 16.3% when held at 125 C and no longer locked at 12.25 GHz. With the PTAT share the two codes are 6 apart and the drift is about a third of what it was, so both directions lock with the 5% margin points included.

The PTAT share also moves the calibrated codes of the ilfd bench towards the middle of the trim range, because the ring gains current where it was slow (ss_hot, 125 C) and loses it where it was fast (ff_cold, -40 C).

| Corner | Code before | Code after | Lock range after (GHz) | ivdd18 after (mA) |
|---|---|---|---|---|
| tt | 69 | 69 | 10.83 to 13.24 | 3.412 (3.414 before) |
| ss_hot | 111 | 107 | 10.79 to 13.19 | 3.347 |
| ff_cold | 10 | 18 | 10.78 to 13.18 | 3.646 |

These are the runs of benches/ilfd.sp (schematic) at each corner, with 259 s, 280 s and 295 s of CPU. The bench's lock search stops at 10% either way, so the lock edges were not reached.

The ILFD draws 3.412 mA from vdd18 at the calibrated code at tt, against 3.414 mA before the change (tt runs of benches/ilfd.sp, schematic), because ib_ilfd is unchanged at 25 C.

## Mismatch

The PTAT copy adds the area mismatch of Q3 against Q1 and the offset of the core amplifier to ib_ilfd. The kit's HBT model gives every device 10% of area spread whatever its size, so a larger Q3 would not help. The samples therefore spread wider than before. At 25 C ib_ilfd is 21.2, 25.0, 25.0 and 14.6 uA in samples 1 to 4, against 20.7, 20.7, 20.2 and 17.7 uA before (operating points of the bias bench's circuit with each sample's draw, run by hand). Note that added devices change the draw of every device after them, so a sample is not the same die before and after the change.

| ilfd bench, tt, schematic | Code | lock_low_ghz | lock_high_ghz | ivdd18_ma | lv_stress_v |
|---|---|---|---|---|---|
| sample 1 | 70 | 10.79 | 13.19 | 3.319 | 1.268 |
| sample 2 | 52 | 10.81 | 13.21 | 3.885 | 1.305 |
| sample 3 | 68 | 10.81 | 13.21 | 3.430 | 1.275 |
| sample 4 | 102 | 10.77 | 13.17 | 2.252 | 1.162 |

Every sample locks to the bench's 10% search limit on both sides. The run took 1279 s of CPU, nominal tt included. Before the change the samples calibrated at codes 71, 52, 65 and 82.

Sample 4's draw is also the worst at ss_hot, where the trim is near its top. With the ss_hot models and sample 4's draw, code 127 free-runs at 4.113 GHz, 2.8% above the target, against 4.129 GHz before the change (one free run of each netlist, run by hand, schematic). The change leaves this margin as it was, and it is not one of the rows, because the samples run at tt.

Note that the tank stand-in keeps its 0.5 V amplitude at both temperatures, so the change in VCO swing with temperature is not part of this check. Only the hold at the two ends of the range is run, and only on the schematic.

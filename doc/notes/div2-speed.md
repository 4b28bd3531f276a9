# div2: too slow at ss_hot

## Failure

The first cut had no preamp and a hold device twice the track width. It divided from 0.3 to 4.3 GHz at tt in benches/div2.sp (schematic), but in the three-stage test deck at ss_hot (schematic) the first stage failed at 4.3 GHz.

## Cause

The ILFD stand-in leaves 300 to 350 mV peak-to-peak differential at the div2 pins, and after the coupling capacitors only about 60 mV a side reached the clock gates. That is too little to steer a latch at ss_hot at 4.3 GHz, and the wide hold device made it worse.

## Fix

A resistively loaded preamp (220 uA tail, 1.7 kOhm loads) now drives the clock coupling, and the hold-to-track ratio was lowered to 7 to 5. benches/div2.sp divides correctly up to these input frequencies (schematic, 350 mV peak-to-peak at the pins):

| Corner | fin_max_ghz | First failing step |
|---|---|---|
| tt | 5.5 | 6.0 |
| ss_hot | 4.3 | 5.0 |
| ff_cold | 6.0 | 6.5 |

## Open

The 6.2 GHz that the ILFD trim search can reach is not covered at tt or ss_hot. A lower latch load (1.1 kOhm) lost latch gain, and the chain failed at 5.5 GHz at tt with the first stage output down to 49 mV. Clock devices 20% wider added 10% current and loaded the preamp, so 5.5 GHz failed at tt. More speed needs a faster preamp, and that costs current beyond the budget.

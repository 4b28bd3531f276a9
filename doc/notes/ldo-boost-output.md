# Start-up boost into the amplifier output

## Failure

The same gated current source, connected to the amplifier output instead of the zero capacitor, made pgood pulse. With 10 uA and the 3 pF deglitch, pgood rose at 6.32 us, fell, and rose again at 7.28 us after a cold start at ss_hot with the 13.6 mA load. With 5 uA it rose first at 5.46 us and last at 5.84 us at tt. With 100 uA the rail overshot to 2.17 V at tt. The runs were copies of the rail_start deck of benches/calibrate.py through signoff sim on the schematic.

## Cause

The boost current raises the amplifier output by its product with the 6.2 kOhm zero resistor, so the driver current drops at once when the boost stops. Under load the rail then falls back below the undervoltage threshold, the boost turns on again, and the rail chatters about the threshold until the zero capacitor has charged. The capacitor charges only through the zero resistor, at the 0.66 us time constant of the zero, whatever the boost current.

## Fix

None. The boost was removed.

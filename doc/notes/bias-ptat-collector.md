# PTAT copy near saturation when cold

## Failure

In the first netlist of the ILFD's PTAT mirror, Q3's collector sat at 0.45 V at -40 C and 0.63 V at 125 C (operating points of the bias bench's circuit at -40 C and 125 C, tt models, schematic, run by hand), so its base-collector junction was forward biased by about 0.35 V when cold.

## Cause

The second diode that lowers Q3's collector, xmpc, had its bulk on vin. Its source sits 0.85 V below vin, and the body effect raised its gate-source voltage to about 1.2 V.

## Fix

xmpc sits in its own n-well with the bulk on its source. Q3's collector is now at 0.79 V at -40 C and 0.97 V at 125 C in the same runs, which keeps VCE near Q1's own VBE and under 1 V, well below BVceo.

# div2: start-up in a transient

## Failure

Started from its DC operating point, a div2 stays at the balanced state. In the two-stage test deck at tt (schematic), the outputs showed 23 mV peak-to-peak at 4 GHz and never divided. The circuit is exactly symmetric, and a differential clock moves only its common mode, so nothing breaks the tie in simulation.

## Fix

Give every instance an asymmetric initial condition on its master latch, as benches/div2.sp does:

```
.ic v(xdiv1.master_p)=1.2 v(xdiv1.master_n)=0.8
```

A 60 mV imbalance (1.06 V and 1.00 V) starts it just as well.

## Settling

After the start the output period needs about 40 ns to settle. In a 60 ns run of the benches/div2.sp netlist at tt (schematic), the first periods of the last stage were 2.027 to 2.038 ns against 2.000 ns, within 0.1% after 30 ns and exact after 50 ns. The common mode at the preamp outputs drops by about 80 mV once they switch, and the 295 fF and 20 kOhm clock coupling (6 ns) takes that step out slowly. The bench measures fout_mhz and duty_pct after 43 ns for this reason. A run that starts in lock will see up to about 170 ps of extra feedback delay that fades over the first 40 ns, so let the dividers run for 50 ns before you judge phase.

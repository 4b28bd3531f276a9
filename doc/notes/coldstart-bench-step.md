# Cold start bench time step

## Bench

benches/coldstart.py runs the top level through two cold starts with the logic's reset codes on its control pins (VCO tail off, vctrl preset, band 8, trim and pump code 0) and the reference held low through 50 Ohm. The control pins are tied to vdd or ground, so they follow vdd as the logic's outputs would.

| Sequence | vin | vdd | Run |
|---|---|---|---|
| vin first | rises in 100 ns from 0 | rises in 1 us from 17 us | 20.0 us |
| vdd first | rises in 100 ns from 1.5 us | rises in 1 us from 0 | 19.6 us |

Both inputs start from 1 mV, as in the ldo bench. vin rises in 100 ns as in the locktime bench's cold start. The late input comes after the rail has settled (within 1% of its end value 16 us after vin at ss_hot), and each run must end with pgood and ready asserted. lv_stress_v is the largest voltage between any two terminals of any sg13_lv device of the top level in either run, and the bench prints the device, terminals and time.

The ILFD ring and the dividers have no enable, so in silicon they run once their rail and bias are up. The bench holds them balanced through the start and lets them run in the last 16 ns of each run, and it judges both parts (doc/notes/coldstart-running-chain.md). The VCO stays off, and the bench fails if the tank shows more than 50 mV of differential swing from a microsecond before that window. The settings below were chosen before the holds, when only numerical noise kept the ring and dividers at rest.

## Attempts

| Setting | Result |
|---|---|
| vdd rising in 100 ns, 20 ns largest step, vdd at 14 us | both runs completed at tt before the clamps of doc/notes/bias-start-paths.md (2.50 V). With the clamps the vin-first run stopped with "timestep too small" at vtune at 14.08 us as vdd passed 1.0 V |
| vdd rising in 1 us, 20 ns largest step | met at tt (1.247 V) and ss_hot (1.207 V); at ff_cold the vin-first run stopped with "timestep too small" in the ILFD's stage 3 NPN at 14.46 us as vdd rose |
| as above with Gear integration, ff_cold vin-first run alone | the step fell to 20 to 100 ps from 0.2 us on, and 2.1 us had been simulated when the run was stopped |
| vdd rising in 1 us, 10 ns largest step | both runs complete at every corner |
| as above, with the late input at 17 and 1.5 us and the 20 us runs of the table | both runs complete at every corner with pgood and ready asserted at the end (kept) |

In the stopped 20 ns run at ff_cold the ring's differential voltage alternated in sign from step to step at about 1e-10 V, which is trapezoidal ringing and not a start of the ring. With the 10 ns step it stayed below 5 nV.

## Cost

| Corner | Time points, vin first and vdd first | CPU of the bench (s) |
|---|---|---|
| tt | 2417, 2035 | 159 |
| ss_hot | 2318, 2596 | 172 |
| ff_cold | 2120, 2108 | 141 |

CPU is that of the whole bench under signoff sim before the holds (/usr/bin/time), of which the two ngspice runs take 139 to 170 s. The cost of the present bench is in doc/notes/coldstart-running-chain.md. The machine was shared with other runs, and the same bench took 143, 177 and 146 s in an earlier run of the same netlists.

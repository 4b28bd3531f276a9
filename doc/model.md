# Loop model

The loop model in `model/loop.py` describes the integer-N charge-pump loop in two ways. The continuous-time
form gives the loop gain, margins, bandwidth and noise transfers. The sampled form steps the loop one reference
cycle at a time and gives the phase error at each reference edge, so it can be laid over a transistor run.

The continuous loop gain, with phase in radians at the reference, is

    L(s) = Icp / (2 pi) * Z(s) * 2 pi Kvco / (N s)

where Z(s) is the transimpedance of the filter from the pump current to vtune. The filter has R1 in series with
C1 and C2 from vcp to vss, then R3 from vcp to vtune with C3 from vtune to vss.

The sampled form holds the node voltages of C1, C2 and C3 and the VCO excess phase as its state. In each
reference cycle the pump delivers a current pulse of Icp whose width is the phase error, starting at the
reference edge, and then holds. The filter is propagated exactly over the pulse and over the hold with the
matrix exponential of its state equations, and the VCO phase is the exact integral of Kvco times vtune over
the same intervals.

## Parameters

`LoopParameters` carries the loop. Every function checks it and raises `ValueError` when a field is not a
finite positive number (reset_delay may be zero) or N is fractional.

| Field | Default | Unit | Meaning |
|---|---|---|---|
| icp | none | A | pump current |
| kvco | none | Hz/V | VCO gain, positive |
| n | 24 | | feedback division |
| fref | 500e6 | Hz | reference frequency |
| r1, c1 | 6e3, 60e-12 | ohm, F | zero of the filter |
| c2 | 1e-12 | F | vcp to vss |
| r3, c3 | 2e3, 1e-12 | ohm, F | pole from vcp to vtune |
| reset_delay | 150e-12 | s | PFD reset delay, which limits the widest pump pulse to 1/fref minus this value |

## Usage

You can print the figures of a loop from the command line. Any field can be given as an option (for example
`--icp 400e-6` or `--reset-delay 100e-12`).

    python3 -m model.loop --icp 200e-6 --kvco 350e6

From Python, the functions take the parameters first.

```python
from model.loop import LoopParameters, closed_loop_bandwidth, phase_step_response

loop = LoopParameters(icp=200e-6, kvco=350e6)
print(closed_loop_bandwidth(loop))
times, errors, vtune = phase_step_response(loop, 200e-12, 300, v0=0.575)
```

| Function | Returns |
|---|---|
| `impedance(p, s)` | Z(s) in ohm |
| `open_loop(p, f)` | L at f (Hz), complex |
| `closed_loop(p, f)` | N L/(1+L), reference phase to VCO phase |
| `error_transfer(p, f)` | abs(1/(1+L)) |
| `crossover(p)` | frequency (Hz) where abs(L) = 1 |
| `phase_margin(p)` | degrees |
| `closed_loop_bandwidth(p)` | -3 dB frequency (Hz) of the closed loop |
| `peaking_db(p)` | closed-loop peaking (dB) |
| `phase_step_response(p, step_s, cycles, v0, offset0, df0_hz)` | reference edge times, errors fb - ref (s) and vtune (V) at each edge |
| `linear_step_response(p, step_s, times)` | the continuous loop's error after the same step |
| `lock_error(p, step_s, cycles, last=50)` | largest abs(error) (s) over the last cycles of the sampled response |
| `sampled_closed_loop(p, f)`, `sampled_bandwidth(p)` | the sampled loop linearised for small errors |
| `jitter_rms(p, sources, f1, f2)` | rms jitter (s) at the VCO output, total and by source |
| `supply_jitter_peak(p, ripple_hz, vco_deviation_hz)` | peak jitter (s) from a VCO frequency deviation at the ripple frequency |
| `figures(p)`, `print_figures(p)` | the figures below, returned or printed as a table |

## Step response

The phase error is the feedback edge time minus the reference edge time, so a positive error means that the
feedback edge is late. A late edge gives up pulses, vtune rises and the VCO speeds up. A positive `step_s`
delays every reference edge from cycle 0 on, so the first error is `-step_s` and vtune first falls.

To match a transistor run that starts from its own conditions, give the starting state:

- `v0` is the starting vtune, or the three starting voltages (C1, vcp, vtune) when the preset leaves them unequal.
- `offset0` is the phase error (s) before the step.
- `df0_hz` is the VCO frequency minus N fref at the starting vtune.

The voltages are absolute, and the VCO frequency is N fref + df0_hz + Kvco (vtune - starting vtune).

For small steps the sampled and continuous responses must agree, because the loop bandwidth is far below the
reference. The tests hold the two within 3% of the step over the first 400 cycles, and the sampled bandwidth
within 1% of the continuous one. The two forms part only as the bandwidth approaches fref/10. With every time constant of the default
loop cut tenfold (a 39 MHz bandwidth) the sampled bandwidth is more than 3% higher, which a test also checks.

## Jitter

`jitter_rms` integrates one-sided densities from `f1` to `f2` (10 kHz to 100 MHz by default) and returns the
rms jitter at N fref. Each source is a pair of a function of frequency and its shaping.

| Shaping | Density | Referred to VCO phase by |
|---|---|---|
| vco | free-running VCO phase noise (rad^2/Hz) | abs(1/(1+L))^2 |
| ref | phase noise at the PFD input (rad^2/Hz at fref), for the reference, dividers and PFD | abs(N L/(1+L))^2 |
| pump | pump output current noise (A^2/Hz) | (2 pi/Icp)^2 abs(N L/(1+L))^2 |

The densities come from simulated device noise and sensitivities, so the result is an estimate and must be
reported as one.

`supply_jitter_peak` takes the peak VCO deviation that a supply ripple causes (pushing times the ripple left
after the regulator) and returns abs(1/(1+L)) times the deviation over 2 pi f_ripple N fref.

## Figures for the default parameters

These figures come from the model, printed by `python3 -m model.loop` with Icp of 200 uA and Kvco of
350 MHz/V. The lock error is for a 200 ps reference step over a 300-cycle (0.6 us) run, taken over its last
50 cycles. The supply jitter is for a 375 kHz deviation at 10 MHz.

| Figure | Value |
|---|---|
| crossover_mhz | 2.672 MHz |
| phase_margin_deg | 67.72 deg |
| loop_bw_mhz | 3.907 MHz |
| sampled_bw_mhz | 3.907 MHz |
| peaking_db | 1.054 dB |
| error_transfer_10mhz | 1.155 |
| sij_ps | 0.5744 ps |
| lock_error_ps | 11.08 ps |

With `--icp 400e-6` the same command gives a crossover of 5.02 MHz, 1.88 times the default, because abs(L)
falls slightly faster than 1/f around crossover.

## Figures for the drawn filter

The defaults are the filter of the first plan. The drawn filter (`blocks/lpf.sp`) has C1 of 200 pF and C2 of
2.0 pF, which shortens the settling tail after a phase step (see `doc/notes/lpf-settling-tail.md`). These figures
come from the model, printed by
`python3 -m model.loop --icp 200e-6 --kvco 350e6 --c1 200e-12 --c2 2e-12 --cycles 125`, whose lock error is taken
over the last 50 cycles of a 125-cycle (0.25 us) run.

| Figure | Value |
|---|---|
| crossover_mhz | 2.628 MHz |
| phase_margin_deg | 68.96 deg |
| loop_bw_mhz | 3.946 MHz |
| peaking_db | 0.367 dB |
| error_transfer_10mhz | 1.162 |
| sij_ps | 0.5779 ps |
| lock_error_ps | 9.956 ps |

The loop and model benches take Icp and Kvco from their own transistor runs at the corner, and scale the drawn
filter's values to the corner by a simulation of one R1 resistor and one C1 plate.

## Limitations

The model is linear in the pump charge and leaves out the following:

- The PFD dead zone. The reset delay is used only to limit the widest pulse.
- Pump nonlinearity (up and down mismatch, charge sharing, leakage and the dependence of Icp on the output voltage).
  The reset overlap carries no net charge because up and down currents are taken as equal.
- The sampled pulse placement. Every pulse starts at the reference edge, while a real down pulse starts at the
  earlier feedback edge, and the VCO phase is read at the reference edge.
- Cycle slips. A pulse never grows beyond 1/fref minus the reset delay, so the PFD acts as a saturated frequency
  detector for errors beyond that.
- Any change of Kvco with vtune, and divider delay variation.

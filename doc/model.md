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
| r1, c1 | 6e3, 200e-12 | ohm, F | zero of the filter |
| c2 | 2e-12 | F | vcp to vss |
| r3, c3 | 2e3, 1e-12 | ohm, F | pole from vcp to vtune |
| reset_delay | 150e-12 | s | PFD reset delay, which limits the widest pump pulse to 1/fref minus this value |

The filter's defaults are the values drawn in `blocks/lpf.sp`, and a test holds them to the values written there.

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

These figures come from the model, printed by `python3 -m model.loop` with Icp of 200 uA, Kvco of 350 MHz/V and the
drawn filter. The lock error is for a 200 ps reference step over a 300-cycle (0.6 us) run, taken over its last
50 cycles. The supply jitter is for a 375 kHz deviation at 10 MHz.

| Figure | Value |
|---|---|
| crossover_mhz | 2.628 MHz |
| phase_margin_deg | 68.96 deg |
| loop_bw_mhz | 3.946 MHz |
| sampled_bw_mhz | 3.946 MHz |
| peaking_db | 0.367 dB |
| error_transfer_10mhz | 1.162 |
| sij_ps | 0.5779 ps |
| lock_error_ps | 7.151 ps |

With `--icp 400e-6` the same command gives a crossover of 4.795 MHz, 1.82 times the default, because abs(L) falls
faster than 1/f around crossover. The first plan's filter (C1 of 60 pF and C2 of 1 pF) gave a 3.907 MHz bandwidth and
1.054 dB of peaking with the same Icp and Kvco, and a longer settling tail (see `doc/notes/lpf-settling-tail.md`).

## Parameters from transistor runs

The loop and model benches take R1, C1, C2, R3 and C3 from one transient of the corner's own lpf netlist, four
copies of it each driven to show one element. Icp is the mean of the pump's up and down currents at the code that the
logic applies in the band (`model/pump_table.csv`, see `doc/calibration.md`), with the pump's output held at the
lock vctrl.

Kvco is the VCO's gain in its running state. A running-state run of the oscillators (bias block, regulator held at
its output, VCO, buffer, ILFD and first divider) carries the average of every node that only capacitors, resistors
and gates touch to its end value, and 2.5 ns runs preset from that state give the frequency at a held vctrl
(`running_state` and `settled_frequency` in `benches/calibrate.py`).

- The model and jitter benches find one 24 ns state a corner, at vmid in the band that the search picks for the
  target nearest 12 GHz. The band search runs from the operating point, as before, and the lock search of every
  target runs from the state. Kvco is the slope between the lock search's last two probes, which lie within 25 mV of
  the lock vctrl. The pump bench does the same at 12 GHz.
- The calibration of the loop, cycles and settle benches takes the 60 ns state at the calibrated vctrl that the loop
  bench's lock point also uses, and two runs 20 mV either side of that vctrl give Kvco as their central difference
  (`settled_gain`). The settle bench's tuning fit runs from the same state.

At tt in band 6 the 24 ns and 60 ns states give 586 and 590 MHz/V by the central difference about 0.509 V
(schematic, run by hand from the model bench's own netlist).

Note that a gain read soon after a step of vctrl reads low, because the varactors' AC-coupled gate node takes
roughly 10 ns to relax after the step. 9 to 14 ns after a 20 mV step the gain is about 15% under its relaxed value,
which is why the loop bench's lock-point run reports 446 to 483 MHz/V (doc/notes/kvco-running-state.md). The loop
sees the relaxed gain, since its crossover lies far below the gate node's corner. The lag costs an estimated
3 degrees of phase at crossover (about 0.7 of a step at once and the rest over 10 ns), which the model leaves out.

## Jitter estimate of the model bench

The model bench estimates random jitter (`rj_ps`) and supply-induced jitter (`sij_ps`) at the 12 GHz lock point
of each corner, with the band, trim, vctrl, Kvco and Icp that calibration gives there (`benches/noise.py`). ngspice
has no periodic noise analysis and its devices are silent in a transient, so `rj_ps` is an estimate from simulated
impulse sensitivities and device noise. It is not a noise simulation.

### VCO phase noise

The impulse sensitivity function (ISF) comes from one transient of the oscillator deck at the lock point. It puts
24 charge kicks of 10 fC into tank_p, one every five cycles and each 1/24 of a cycle later in the cycle than the one
before, and then 12 into the tail node. The tank edges on each side of a kick are fitted with one shared period and
a step, and the step is the phase that the kick added. A Fourier series through the steps (six harmonics for the
tank, five for the tail node) gives the ISF in rad/C. The ISF of tank_n is that of tank_p half a cycle later.

The mean of the tail node's ISF carries the slow noise of the tail line, and it includes amplitude effects that
last longer than the few cycles that the fit leaves after a kick. It is therefore taken from two further 2.5 ns runs
with a steady 200 uA added to the tail node and taken from it, as 2 pi times the change of frequency over the change
of current. At every corner the two differ in sign (see the figures below), so the slower effects dominate.

The kicked run also gives the node voltages at 12 points of the cycle before the first kick. A `.noise` deck, run with the
default matrix solver because KLU breaks `.noise`, holds each device at each point and reads its short-circuit
noise current through a 0 V source.

| Source | Bias in the noise deck | Injected at |
|---|---|---|
| pair | both npn13G2 share the tail current, with collectors and bases at the run's voltages and the emitters grounded for noise | tank node and tail node |
| varactors | gate at the run's voltage, channel at vctrl | tank node |
| varactor bias | bias ladder, its decoupling, the gate resistors and the varactors, with the tank and vctrl held | vctrl, through Kvco |
| band switches | switches with their capacitors and bias resistors against a held tank | across the tank |
| coil loss | each half of the pi model against a held tank | its tank node |
| tail and bias line | bias block, reference diode, gate filter and tail, drain at the mean tail node voltage | tail node |

For a noise current with density S(x, f) at the cycle fraction x, injected where the ISF is h(x), the free-running
phase noise (one-sided, rad^2/Hz) is

    S_phi(f) = [ mean(h sqrt(S(x, f)))^2 + mean(h^2 S(x, f0)) - mean(h sqrt(S(x, f0)))^2 ] / (2 pi f)^2

The first term carries slow noise, flicker included, through the mean of the ISF weighted by the noise's own cycle.
The other two carry the white noise near f0 through every harmonic of the ISF. The varactor bias is a voltage on the
varactor gates, so its density times Kvco^2 / f^2 is used instead.

### Sources outside the VCO

| Source | Taken from | Shaping |
|---|---|---|
| pump | `.noise` of the pump with the bias block at the lock vctrl, steered to the output (both sources on) for the 150 ps reset of each reference cycle and to the dump node for the rest | pump |
| filter resistors | `.noise` of vctrl with the pump's output open | vco, through Kvco |
| regulator and bias reference | `.noise` of vdd18 from the regulator and bias block at the oscillators' running current | vco, through the VCO's pushing |
| ILFD, dividers, converter and PFD | an allowance of 0.3 ps rms of white timing noise on every feedback edge, not simulated | ref |
| output buffer | `.noise` of its differential output with balanced inputs, over the crossing slope of the kicked run | none, it follows the loop |
| reference input | none, because the reference source is not part of the macro | ref |

Each density is referred to the VCO phase by its shaping in `jitter_rms` and integrated from 10 kHz to 100 MHz.
The bench prints each source's rms jitter and share of the variance, the free-running VCO at 0.1, 1 and 10 MHz,
and `rj_ps`. It writes the output phase noise by source to phase_noise.csv in its run folder, which
`benches/plot_noise.py` draws (`make noise CORNER=tt`).

### Supply-induced jitter

The ripple is 50 mV at 10 MHz on vin. The bench takes the pieces below and prints each.

- The regulator's vdd18/vin at 10 MHz, from an AC analysis of the regulator with the bias block and the
  oscillators' running current as its load, at the corner's vin and at vin less 50 mV. At ss_hot the larger of the
  two is used, which is the ripple trough.
- The VCO's pushing, from two 2.5 ns runs of the oscillator deck with vdd18 from an ideal source 10 mV above and
  below the regulator's output.
- The buffer's delay and the ILFD's output delay against the tank edges, from the same two runs. The buffer's change
  reaches the output directly, and the ILFD's through N L/(1+L) divided by N, as a feedback edge would.

The VCO's share is abs(1/(1+L)) at 10 MHz times the deviation over 2 pi 10 MHz 12 GHz, as in `supply_jitter_peak`,
and `sij_ps` adds the three shares as peaks.

### Figures

These figures come from the model bench (`signoff sim signoff/txclk.toml model --corner CORNER`) on the schematic,
one run at each corner, at the 12 GHz lock point. The CPU time is that of the jitter estimate alone, on a shared
host. The whole bench took 492, 469 and 527 s of simulator CPU at tt, ss_hot and ff_cold.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vctrl, local Kvco | 6, 0.497 V, 550 MHz/V | 1, 0.479 V, 597 MHz/V | 13, 0.615 V, 569 MHz/V |
| mean ISF of the tail node, kicks and steady current | +0.94e11, -1.48e11 rad/C | +1.29e11, -2.33e11 rad/C | +0.85e11, -0.52e11 rad/C |
| free-running VCO at 1 MHz | -84.8 dBc/Hz | -85.8 dBc/Hz | -92.9 dBc/Hz |
| regulator and bias reference | 0.843 ps | 0.919 ps | 0.746 ps |
| VCO tail and bias line | 0.438 ps | 0.572 ps | 0.156 ps |
| pump | 0.170 ps | 0.187 ps | 0.157 ps |
| VCO varactors | 0.094 ps | 0.122 ps | 0.077 ps |
| VCO pair | 0.086 ps | 0.096 ps | 0.059 ps |
| filter resistors | 0.062 ps | 0.080 ps | 0.051 ps |
| ILFD, dividers and PFD (allowance) | 0.043 ps | 0.045 ps | 0.045 ps |
| VCO coil loss | 0.041 ps | 0.050 ps | 0.032 ps |
| VCO band switches | 0.015 ps | 0.012 ps | 0.012 ps |
| output buffer | 0.009 ps | 0.009 ps | 0.008 ps |
| rj_ps | 0.977 ps rms | 1.115 ps rms | 0.788 ps rms |
| vdd18/vin at 10 MHz, at vin and 50 mV below | -28.9, -28.8 dB | -29.8, -29.4 dB | -27.5, -27.5 dB |
| VCO pushing from vdd18 | -296 MHz/V | -306 MHz/V | -316 MHz/V |
| VCO deviation, error transfer at 10 MHz | 532 kHz, 1.181 | 518 kHz, 1.187 | 663 kHz, 1.191 |
| VCO, buffer and ILFD shares | 0.833, 0.001, 0.005 ps | 0.815, 0.001, 0.003 ps | 1.047, 0.000, 0.005 ps |
| sij_ps | 0.838 ps peak | 0.819 ps peak | 1.053 ps peak |
| CPU of the jitter estimate | 148 s | 146 s | 119 s |

`rj_ps` meets its limit of 1.5 ps at every corner and its stretch target of 1.0 ps at tt and ff_cold. At ss_hot it
is 1.115 ps, over the stretch target. `sij_ps` meets its limit of 1.0 ps at tt and ss_hot, misses it at ff_cold, and
misses the stretch target of 0.5 ps at every corner. The VCO's pushing from vdd18 sets both (see
doc/notes/vco-pushing-jitter.md). In `rj_ps` the regulator's output noise carries 68 to 90% of the variance. At
100 kHz and tt, 88% of that noise comes from the core amplifier of the bandgap in the bias block, through the
regulator's reference. The VCO's tail line comes next, because the tail mirrors its 20 uA reference 200 times.

![Phase noise by source at tt](phase_noise_tt.png)

The plot shows L(f) at the output by source at tt, drawn by `benches/plot_noise.py` from the run above. The dashed
curve is the free-running VCO from its own devices. Below about 15 kHz the pump leads. The regulator and the VCO's
tail line lead from there to 4 MHz, the pump, the VCO's pair and its varactors are level near 10 MHz, and beyond
20 MHz the pair leads.

### Limits of the estimate

- The ILFD, dividers, converter and PFD carry an allowance, because their latches have no stable balanced point at
  which `.noise` could bias them.
- Sources are taken as uncorrelated. The bias block feeds both the regulator's reference and the VCO's tail line.
- The pushing is static. The decoupling of the varactor tap (corner near 25 MHz) passes about 0.93 of it at
  10 MHz, so the VCO's share of `sij_ps` reads slightly high.
- Kvco is the gain in the oscillators' running state (see above). The figures below were taken before the gain
  and the pump range changed (code 0 at 140 uA then, gain from runs that started at the operating point).
- The ISF holds the amplitude-to-phase conversion that settles within about four cycles of a kick. Slower
  conversion through the bias networks is left out.
- The kicks are small enough to be linear. The kicked run at tt repeated by hand with 5 fC kicks gave an rms ISF
  within 0.2% (tank) and 1.3% (tail node) of the 10 fC run. Their means are not resolved (for the tail node 1.42e11
  against 0.94e11 rad/C), which is why the tail node's mean comes from the steady current.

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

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
| `output_phase(p, density, shaping, f)` | a source's density referred to the VCO phase by its shaping (rad^2/Hz) |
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

- The model and jitter benches find one 12 ns state a corner, at vmid in the band that the search picks for the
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

## Jitter estimate of the jitter bench

The jitter bench (`signoff sim signoff/txclk.toml jitter --corner CORNER`) estimates random jitter (`rj_ps`) and
supply-induced jitter (`sij_ps`) at the 12 GHz lock point of each corner, with the band, trim, vctrl, Kvco and Icp
that calibration gives there. ngspice has no periodic noise analysis and its devices are silent in a transient, so
`rj_ps` is an estimate from simulated impulse sensitivities and device noise. It is not a noise simulation, and every
figure below is such an estimate.

The equations of the estimate are in `model/jitter.py`, which takes the loop's transfers from `model/loop.py`. The
runs that measure each term are in `benches/noise.py` (the kicked run, the tail and pushing runs and the `.noise`
decks of the VCO, the ILFD, the regulator, the pump and the buffer) and `benches/edge_noise.py` (the timed crossings
of the dividers, the converter and the PFD).

| Function in `model/jitter.py` | Returns |
|---|---|
| `fourier_fit(positions, values, harmonics)`, `fourier_values(coefficients, positions)` | the Fourier series of an ISF or a phase area through the kicks, and its values over the cycle |
| `cyclostationary_phase_noise(sensitivity, low, carrier, offsets)` | the free-running phase noise of one noise current (rad^2/Hz), by the formula below |
| `vco_phase_noise(tank, tail, pair, varactors, varactor_bias, switches, coil, tail_line, kvco, offsets)` | the free-running VCO by group of devices |
| `locked_phase_noise(area, low, carrier, offsets)`, `locked_timing_density(area, low, carrier, offsets, period, nodes)` | the ILFD's in-band phase noise from one node, and its output edges' timing density (s^2/Hz) |
| `crossing_timing(frequencies, density, admittance, slope, window)` | one crossing's white timing variance (s^2) and slow timing density (s^2/Hz) |
| `edge_phase_density(variance, slow, rate)` | a feedback edge's timing noise as phase noise at the reference (rad^2/Hz) |
| `edge_timing_density(frequencies, density, slope, rate, offsets)` | the output buffer's timing density (s^2/Hz) |
| `pump_density(both, up_only, down_only, on, up, down, off, fref)` | the pump's current density weighted by the PFD's states (A^2/Hz) |
| `random_jitter(p, densities, grid, after_loop, band)` | rms jitter (s) at the output, total and by source |
| `output_phase_noise(p, densities, grid, offsets)` | the output phase noise by source (rad^2/Hz), as plotted |
| `supply_jitter(p, ripple_hz, rail_ripple, pushing, delay_pushing)` | peak jitter (s) from a ripple on vdd18, total and by share |

The reference input is taken as noiseless. The reference source is not part of the macro, so its own phase noise is
not in `rj_ps`. Its path inside the macro, the PFD's reference buffer and flip-flop, is.

### VCO phase noise

The impulse sensitivity function (ISF) comes from one transient of the oscillator deck at the lock point. It puts
24 charge kicks of 10 fC into tank_p, one every five cycles and each 1/24 of a cycle later in the cycle than the one
before, and then 12 into the tail node. The tank edges on each side of a kick are fitted with one shared period and
a step, and the step is the phase that the kick added. A Fourier series through the steps (six harmonics for the
tank, five for the tail node) gives the ISF in rad/C. The ISF of tank_n is that of tank_p half a cycle later.

The mean of the tail node's ISF carries the slow noise of the tail line, and it includes amplitude effects that
last longer than the few cycles that the fit leaves after a kick. It is therefore taken from two further 2.5 ns runs
with a steady 200 uA added to the tail node and taken from it, as 2 pi times the change of frequency over the change
of current. At every corner the two differ in sign, so the slower effects dominate.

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

### ILFD

The ILFD is an oscillator locked to the tank, and it takes the same method. After the tail node's kicks and a
1 ns pause, the kicked run puts six kicks of 2 fC into the first ring node (xilfd.ring1_p), one every five ring
cycles and each 1/6 of a ring cycle later than the one before. The injection pulls the ring's phase back within
about two output edges, so a kick leaves no lasting step. What it leaves is an area under the phase response. The
bench places each ILFD output edge in the tank's cycle, counting between the tank's own edges so that the tank's
slow drift drops out, and sums the shifts of the three edges after a kick from the two before it. That sum times
2 pi, over the charge, is the phase area A(x) in rad/A, and a Fourier series of two harmonics runs through the
six values.

Well inside the lock's bandwidth the ring's phase follows a current as a free-running oscillator would, with A(x) in
place of h(x)/(j 2 pi f). The ring's in-band phase noise from one node is therefore the bracket of the formula above
with A in place of h, and without the 1/(2 pi f)^2. The ring returns within a cycle or two, which puts the lock's
bandwidth near 600 MHz or above, so its roll-off is left out below 100 MHz and the ILFD's share reads slightly high.

A `.noise` deck holds the devices that touch ring1_p at 12 points of the ring's cycle, read from the three ring
cycles before the first ring kick. ring1_p is held and its current read, the bases, collectors, tank, taps, vfine
and bias line are held, both pairs' emitters are left to their tails, and the nodes that hang off ring1_p through
capacitors and resistors (the load gate, the varactor and switch nodes) are held at DC only, through 1 MH. The three
stages and two sides are alike, a sixth of a cycle apart, so the node's noise is counted six times. The ILFD's
output phase over 2 pi 4 GHz is the timing noise of every feedback edge.

### Dividers, converter and PFD

A latch at its crossing has no stable operating point of its own, so the bench holds the devices instead. It times
each crossing that sets a feedback edge and reads the node's noise there.

- The dividers and converter run for 12 ns from a clean 4 GHz drive at the ILFD output's level and swing, read from
  the kicked run, through 160 ohm (the ILFD's output coupling). The bias block feeds them, and the PFD's input
  stage loads the converter. The run must give a feedback period within 1% of 2 ns.
- The PFD and pump run for 6.6 ns with reference and feedback in phase, 60 ps edges through 50 ohm, the pump at the
  lock point's code, its output held at the lock vctrl, and its bias 20 uA, as in the pfd bench.

| Block | Timed crossings |
|---|---|
| dividers | each divider's preamplifier output (its latches' clock) and output |
| converter | the differential amplifier, the first inverter's input and output, the second inverter and fb |
| PFD and pump drivers | feedback path: the two input inverters, the set node, the flip-flop's output, the three inverters to dnb and the pump's out-side down gate (gdo); reference path: the two input inverters, the set node, the flip-flop's output, the two inverters to up and the out-side up gate (guo) |

Each node is read at the latest crossing before the edge it leads to (the feedback edge, or the pump gate's turn-on).
A `.noise` deck holds every device that touches the node with all its terminals at the run's voltages at that
instant, reads the node's short-circuit noise current S(f), and an AC run of the same copy gives the node's
admittance Y(f) with every other node held. With the crossing slope s, the node's conductance g (Y at 1 kHz), its
capacitance C (from Y at 2 GHz), the white level S_w of S at 2 GHz and the window w, half the node's swing over its
slope, one edge's white timing variance is

    sigma^2 = min( S_w / (4 g C), S_w w / (2 C^2) ) / s^2

This is the node's noise voltage over the slope, limited to what the white current can put on the node's
capacitance in the time the node takes from the start of its swing to the crossing. Flicker above the white level
moves the edge as a slow current would, by min(1/g, w/C)^2 (S(f) - S_w) / s^2 in s^2/Hz. The two nodes of a CML
crossing add. Every crossing is independent, so the variances of a feedback edge add and enter the loop as white
timing noise of 2 sigma^2 / fref (s^2/Hz), with the flicker on top, referred to the reference as (2 pi fref)^2 times
that.

### Sources outside the VCO

| Source | Taken from | Shaping |
|---|---|---|
| pump | `.noise` of the pump with the bias block at the lock vctrl in four states (both sources on the output, up alone, dn alone, both on the dump node), weighted by the time that the PFD holds each in a cycle in the bench's own PFD and pump run | pump |
| filter resistors | `.noise` of vctrl with the pump's output open | vco, through Kvco |
| regulator and bias reference | `.noise` of vdd18 from the regulator and bias block at the oscillators' running current | vco, through the VCO's pushing |
| ILFD | phase areas of the locked ring and `.noise` of its devices, as above | ref |
| dividers, converter, PFD and pump drivers | `.noise` of the devices at each timed crossing, as above | ref |
| output buffer | `.noise` of its differential output with balanced inputs, over the crossing slope of the kicked run | none, it follows the loop |
| reference input | none, taken as noiseless | ref |

Each density is referred to the VCO phase by its shaping in `jitter_rms` and integrated from 10 kHz to 100 MHz
(`random_jitter`). A feedback edge's timing reaches the output through N L/(1+L), so its noise is low-passed by the
loop and multiplied by N in phase. The bench prints each crossing's slope, window and white timing noise, each
block's white timing noise an edge, the PFD's overlap, each source's rms jitter and share of the variance, the
free-running VCO at 0.1, 1 and 10 MHz, and `rj_ps`. It writes the output phase noise by source to phase_noise.csv in its run folder, which
`benches/plot_noise.py` draws (`make noise CORNER=tt`) with the commit of the run in its title.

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
and `sij_ps` adds the three shares as peaks (`supply_jitter`).

### Figures

These figures come from the jitter bench on the schematic, one run at each corner on commit 76ca6d0, at the 12 GHz
lock point. That commit predates the VCO's bandgap-referenced varactor level and the one pump-code table, which take
the rail's share of both figures down by some thirty times (doc/notes/vco-pushing-bias.md), so they describe the
earlier VCO. The README gives the figures of the last whole CI run. Every random-jitter figure is an estimate from simulated sensitivities and device noise. The CPU time is
that of the whole bench, calibration included, on the shared host with a load average near 8.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vctrl, local Kvco, Icp | 6, 0.509 V, 585 MHz/V, 140.9 uA | 1, 0.488 V, 624 MHz/V, 124.0 uA | 13, 0.624 V, 575 MHz/V, 164.0 uA |
| PFD with edges in phase: up, dn, both on | 443, 439, 439 ps | 625, 620, 620 ps | 324, 322, 322 ps |
| white timing noise an edge: dividers, converter, PFD and pump drivers | 270, 273, 287 fs | 433, 482, 485 fs | 202, 166, 183 fs |
| ILFD phase area for 2 fC, over the cycle | -440 to +1952 rad fs | -815 to +2380 rad fs | -214 to +1852 rad fs |
| mean ISF of the tail node, kicks and steady current | +0.96e11, -1.44e11 rad/C | +1.33e11, -2.29e11 rad/C | +0.86e11, -0.47e11 rad/C |
| free-running VCO at 1 MHz | -85.0 dBc/Hz | -85.9 dBc/Hz | -93.8 dBc/Hz |
| regulator and bias reference | 0.837 ps (70.2%) | 0.918 ps (61.2%) | 0.749 ps (84.9%) |
| VCO tail and bias line | 0.402 ps (16.2%) | 0.539 ps (21.1%) | 0.140 ps (3.0%) |
| pump | 0.310 ps (9.6%) | 0.401 ps (11.7%) | 0.242 ps (8.9%) |
| VCO varactors | 0.097 ps (0.9%) | 0.126 ps (1.1%) | 0.078 ps (0.9%) |
| PFD and pump drivers | 0.089 ps (0.8%) | 0.148 ps (1.6%) | 0.060 ps (0.5%) |
| VCO pair | 0.084 ps (0.7%) | 0.094 ps (0.6%) | 0.062 ps (0.6%) |
| converter | 0.082 ps (0.7%) | 0.145 ps (1.5%) | 0.050 ps (0.4%) |
| filter resistors | 0.064 ps (0.4%) | 0.082 ps (0.5%) | 0.052 ps (0.4%) |
| dividers | 0.048 ps (0.2%) | 0.076 ps (0.4%) | 0.036 ps (0.2%) |
| VCO coil loss | 0.041 ps (0.2%) | 0.050 ps (0.2%) | 0.032 ps (0.2%) |
| VCO band switches | 0.015 ps | 0.012 ps | 0.012 ps |
| output buffer | 0.009 ps | 0.009 ps | 0.008 ps |
| ILFD | 0.007 ps | 0.008 ps | 0.006 ps |
| rj_ps | 0.999 ps rms | 1.174 ps rms | 0.812 ps rms |
| vdd18/vin at 10 MHz, at vin and 50 mV below | -28.9, -28.8 dB | -29.7, -29.3 dB | -27.6, -27.5 dB |
| VCO pushing from vdd18 | -313 MHz/V | -321 MHz/V | -321 MHz/V |
| VCO deviation, error transfer at 10 MHz | 563 kHz, 1.193 | 551 kHz, 1.197 | 668 kHz, 1.193 |
| VCO, buffer and ILFD shares | 0.891, 0.000, 0.004 ps | 0.874, 0.001, 0.004 ps | 1.058, 0.002, 0.004 ps |
| sij_ps | 0.895 ps peak | 0.879 ps peak | 1.063 ps peak |
| CPU of the whole bench | 686 s | 704 s | 744 s |

The figures in brackets are each source's share of the variance. `rj_ps` meets its limit of 1.5 ps at every corner
and its stretch target of 1.0 ps at tt and ff_cold. At ss_hot it is 1.174 ps, over the stretch target. The feedback
path (ILFD, dividers, converter, PFD and pump drivers) carries 0.13, 0.22 and 0.09 ps. The allowance that it replaced
gave 0.044 ps at tt, and with the model's 150 ps overlap the pump gave 0.173 ps there instead of 0.310 ps (jitter
bench at tt on commit a615065, where `rj_ps` read 0.958 ps). Among the crossings the slowest edges carry the most:
the converter's first inverter (234 fs at tt), the dividers' outputs (124 to 188 fs) and the PFD's flip-flop outputs
(116 fs each).

`sij_ps` meets its limit of 1.0 ps at tt and ss_hot, misses it at ff_cold with 1.063 ps, and misses the stretch
target of 0.5 ps at every corner. The VCO's pushing from vdd18 sets both (see doc/notes/vco-pushing-jitter.md). In
`rj_ps` the regulator's output noise carries the largest share at every corner. The VCO's tail line comes next at tt
and ss_hot, because the tail mirrors its 20 uA reference 200 times, and the pump comes next at ff_cold.

![Phase noise by source at tt](phase_noise_tt.png)

The plot shows L(f) at the output by source at tt, drawn by `benches/plot_noise.py` from the tt run above, whose
commit its title names. The dashed curve is the free-running VCO from its own devices. Below about 22 kHz the pump
leads, with the PFD and pump drivers third. The regulator leads from there to 0.9 MHz and the VCO's tail line to
2 MHz, the pump again from 2 to 24 MHz, and beyond that the VCO's pair.

### Limits of the estimate

- Sources are taken as uncorrelated. The bias block feeds both the regulator's reference and the VCO's tail line.
- The pushing is static. The decoupling of the varactor tap (corner near 25 MHz) passes about 0.93 of it at
  10 MHz, so the VCO's share of `sij_ps` reads slightly high.
- Kvco is the gain in the oscillators' running state (see above). The figures below were taken before the gain
  and the pump range changed (code 0 at 140 uA then, gain from runs that started at the operating point).
- The VCO's ISF holds the amplitude-to-phase conversion that settles within about four cycles of a kick. Slower
  conversion through the bias networks is left out.
- The kicks are small enough to be linear. The kicked run at tt repeated by hand with 5 fC kicks gave an rms ISF
  within 0.2% (tank) and 1.3% (tail node) of the 10 fC run. Their means are not resolved (for the tail node 1.42e11
  against 0.94e11 rad/C), which is why the tail node's mean comes from the steady current.
- The crossing estimate holds every neighbour of a timed node, so a latch's regeneration and a differential pair's
  tail are left out. The pair's devices then put their whole noise into the node, which reads high, and the noise is
  read only at the crossing that sets the edge. The master latches of the dividers, which settle before the slave
  tracks them, are not timed.
- The dividers and converter run from a clean sine, so the ILFD's own edge shape is not theirs, and the PFD and
  pump run with an ideal 20 uA bias and the pump's output held.
- The ring's noise deck reads ring1_p alone and counts it six times. Correlation between the two sides of the
  ring's tail current is left out, which reads high.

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

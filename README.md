# txclk

txclk is a 12 GHz transmit clock macro on IHP SG13G2 for the half-rate serializers of a 24 Gb/s link. It is an
integer-N charge-pump PLL with a 500 MHz reference and N = 24, and it carries its own 1.8 V regulator so that the
oscillator never sees the noisy 2.5 V input directly. The first divider is a three-stage differential ring that runs
as an injection-locked divide-by-3 near 4 GHz. Its npn13G2 stages have sg13_lv NMOS loads whose gates the VCO tank
drives through MIM capacitors (load injection). Three CML divide-by-2 stages and a CML-to-CMOS converter follow, so
N = 3 x 2 x 2 x 2.

```
 ref 500 MHz -> PFD -> pump -> filter -> vtune -> VCO (LC, 16 bands) -+-> outbuf -> clk_p/n 12 GHz
                 ^      ^ icp    ^ preset            ^ band  ^ vco_en  |
                 |      +--------+------ codes ------+-------+         v tank (load injection)
                 +---- fb 500 MHz <- cml2cmos <- /2 <- /2 <- /2 <- ILFD /3 (trim)
   vin 2.5 V -> ldo -> vdd18 (VCO, ILFD, outbuf), pgood      vdd 1.2 V: dividers, PFD, pump
   bias: bandgap currents, regulator reference, vmid, vwin levels, ILFD fine-trim DAC, ready
   vwin: window comparators on vtune;  PFD lock window flag
```

Every block is a hand-written SPICE subcircuit in `blocks/`, and `blocks/txclk.sp` connects them. The calibration
logic in SystemVerilog, the layout of the ILFD and the stock digital flow are not built yet; `signoff/pending` lists
them with every other open item.

## Results

Every figure below comes from the schematic (hand-written netlists with estimated wire loads) or from the model
with parameters taken from transistor runs at the same corner. No block is drawn yet, so no figure comes from an
extracted layout. The runs are the benches of `signoff/txclk.toml` at the corners tt, ss_hot (slow, 125 C, low
supplies) and ff_cold (fast, -40 C, high supplies), as `make test` runs them.

| Row (specification limit) | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Output range, every corner covers 11.75 to 12.25 GHz | 10.93 to 13.08 GHz | 10.28 to 12.34 GHz | 11.68 to 13.83 GHz | vco bench, schematic |
| Band overlap, at least 25% | 43.2% | 34.1% | 40.8% | vco bench, schematic |
| ILFD lock at its calibrated code covers 11.75 to 12.25 GHz | 10.83 to 13.24 GHz (code 69) | 10.78 to 13.18 GHz (code 111) | 10.79 to 13.18 GHz (code 10) | ilfd bench, schematic; the search stops at 10% either way |
| ILFD lock, 4 mismatch samples | 10.75 to 10.84 GHz low edge, 13.14 to 13.25 GHz high edge, every sample | | | ilfd bench at tt, schematic |
| Loop bandwidth, 2.8 to 5.2 MHz at each lock point that calibration picks for 11.75, 12.0 and 12.25 GHz | 3.96 to 4.42 MHz | 4.82 to 5.17 MHz | 4.07 to 4.74 MHz | model bench: model with Icp, local Kvco and filter from transistor runs |
| Phase margin, at least 55 deg | 67.6 to 68.9 deg | 61.8 to 63.1 deg | 69.4 to 70.9 deg | model bench, as above |
| Regulator output, 1.71 to 1.89 V at 0 and 20 mA | 1.797 to 1.804 V | 1.799 to 1.818 V | 1.792 to 1.797 V | ldo bench, schematic |
| Regulator phase margin, at least 45 deg | 60.4 deg | 57.9 deg | 62.1 deg | ldo bench, schematic |
| lv device stress while vin ramps, at most 1.5 V | 1.20 V | 1.14 V | 1.26 V | ldo bench, schematic |
| Whole transistor loop, lock error over the last 50 cycles, at most 25 ps | 24.912 ps (0.09 ps to spare) | | | loop bench at tt, whole transistor loop, schematic, 0.245 us |
| Model against the transistor loop, at most 20% | 37.67% (not met) | | | loop bench at tt, model from the first reference edge |
| VCO cycles a reference cycle, exactly 24 | 24 | 24 | 24 | cycles bench, the VCO's phase advance over each of ten reference cycles after ten in lock, schematic |
| Pump correction of the right sign | right | right | right | cycles bench, schematic |
| Power at typical, at most 60 mW | 45.7 mW | 37.5 mW | 54.9 mW | cycles bench (vin 41.1 mW, vdd 4.5 mW at tt), schematic |
| lv device stress in lock, at most 1.5 V | 1.499 V | 1.404 V | 1.564 V (not met) | cycles bench, every sg13_lv device of the top level, schematic |
| Clock swing into 100 fF a side, at least 500 mV | 1113 mV | 962 mV | 1213 mV | cycles bench, schematic |
| Random jitter, supply-induced jitter, lock time, reference spur | not measured yet | | | listed in signoff/pending |

The loop bench at tt takes about 51 minutes: the calibration, a 60 ns run of the oscillators with their
rail held that gives their running state, an 18 ns lock-point run of the whole deck, and the 0.245 us loop transient
of 148,504 time points in 2215 s of CPU in the last CI run (15 ms a point with the KLU solver). Its lock transient is
`doc/lock_tt.png`. How the row was met after four attempts, why the model agreement is not, and what remains is in
`doc/notes/loop-static-offset.md`.

The pump bench (schematic) gives a net charge of 0.45, 0.40 and 0.91 fC per reference cycle at zero phase offset and
an up/down match within 0.43, 2.8 and 1.7% over 0.30 to 0.85 V at tt, ss_hot and ff_cold. Its 40 ps step moves the net
charge by up to 0.8 fC, so these figures are rough. The ILFD stays locked when it is trimmed at 125 C and held at
-40 C, but not when it is trimmed at -40 C and held at 125 C with the VCO at 12.25 GHz (tt run of
`benches/ilfd_hold.sp`, schematic, see `doc/notes/ilfd-temperature-hold.md`).

The loop's own model is in `model/` and is described in `doc/model.md`. The calibration rules are in
`doc/calibration.md`, and the design review with its cases in `doc/design_review.rst`.

## Setting up

You need the machine's `ngspice`, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 and the `signoff` command.
Both make commands below first build a virtual environment in `.venv` from `requirements.txt`, and signoff's benches
run with it. `signoff` is the project's sign-off: only a run whose last line is
`SIGNOFF PASS` is signed off. While items stand on `signoff/pending` its last line is `SIGNOFF OPEN`.

Run the main job, the whole transistor loop at the typical corner and its lock plot (`doc/lock_tt.png`):

```
make loop
```

Run the tests, as CI does (`.ci/run` installs the system packages and calls this):

```
make test
```

`make test` runs pytest on the measurement code and the model, then `signoff run` on every configuration in
`signoff/`, then prints `signoff/pending`. The last whole run of `.ci/run` on a clean clone took 2782 s (46 minutes) on 8 cores, the loop bench at tt being the longest. `make bench BENCH=vco CORNER=ss_hot` runs one bench
at one corner.

All of the Python packages that the project imports are served by the registry, so none was replaced.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one subcircuit a block, and txclk.sp, the top level |
| benches/ | ngspice benches of the blocks, and the scripts of the model, loop and ten-cycle runs |
| measure/ | measurement code that the benches use |
| model/ | the sampled z-domain loop model |
| signoff/ | txclk.toml, the locked limits and the list of open items |
| tests/ | pytest cases, with their inputs in tests/cases |
| doc/ | design review, design notes, model guide and plots |

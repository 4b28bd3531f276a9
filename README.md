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

RESULTS_TABLE

Figures come from the runs named in the table. "Schematic" means the hand-written netlists with estimated wire
loads; no block is drawn yet, so no figure comes from an extracted layout. The loop's own model is in `model/` and
is described in `doc/model.md`.

## Setting up

You need the machine's `ngspice`, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with the packages in
`requirements.txt`, and the `signoff` command. `signoff` is the project's sign-off: only a run whose last line is
`SIGNOFF PASS` is signed off. While items stand on `signoff/pending` its last line is `SIGNOFF OPEN`.

Run the main job, the whole transistor loop at the typical corner and its lock plot (`doc/lock_tt.png`):

```
make loop
```

Run the tests, as CI does (`.ci/run` installs the packages and calls this):

```
make test
```

`make test` runs pytest on the measurement code and the model, then `signoff run` on every configuration in
`signoff/`, then prints `signoff/pending`. A whole run takes over an hour on 8 cores, because the transistor loop
alone simulates 150,000 time points. `make bench BENCH=vco CORNER=ss_hot` runs one bench at one corner.

All of the Python packages that the project imports are served by the registry, so none was replaced.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | one subcircuit a block, and txclk.sp, the top level |
| benches/ | ngspice benches of the blocks, and the scripts of the loop and ten-cycle runs |
| measure/ | measurement code that the benches use |
| model/ | the sampled z-domain loop model |
| signoff/ | txclk.toml, the locked limits and the list of open items |
| tests/ | pytest cases, with their inputs in tests/cases |
| doc/ | design review, design notes, model guide and plots |

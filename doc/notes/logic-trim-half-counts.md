# Trim search on the drawn ILFD: half counts and a faster fine DAC

## Failure

With the drawn ILFD's extraction in txclk's benches, the tables that the locktime bench makes put the ring's fine step
at 0.7 to 1.1% a code (0.83% from code 73 to 74 at tt, 1.14% from 44 to 45 at ff_cold). On those tables the logic
ended its trim 0.94 to 0.96% below target at 11.75 GHz at tt and 0.86 to 0.92% off at every target at ff_cold, outside
the logic bench's 0.75% trim check (locktime bench on the tables of the drawn ILFD, model around the logic). At tt,
code 74 lies 0.14% from the 11.75 GHz target and code 73 0.96%, and the logic kept 73.

## Cause

Two errors of about the same size as the step decide between two neighbouring codes:

- A 400 ns window of fb/2 counts in 1% steps, so two codes 0.83% apart often count the same, and a tie goes to the
  lower code.
- The fine DAC settled with 155 to 163 ns at tt into the drawn ILFD (ilfd-layout-vfine.md), and the logic's waits
  left up to half a code of error averaged over the next window. After a four-code step code 44 at ff_cold, 0.9%
  above target, counted exactly target and ended the search.

## Fix

1. **fb's own cycles.** The fb counter gives the Gray code of fb's falling edges, 2 x count + half
   (rtl/txclk_fb_count.sv). Its upper ten bits are the former Gray count, and its lowest bit turns on the edges where
   half rises, while count moves on the others, so one bit changes an edge. The timing paths of the count are those
   of before. The trim search and its closing comparison count in half counts (0.5% in 400 ns). Every other window
   keeps its whole counts.
2. **A faster fine DAC.** It drives vfine through a quarter of the former load (24.4k) with four times the current
   (40 uA at code 31, sinks of 1.05 uA a code), with the same 25 mV a code. Into the extraction it now settles with
   44 to 81 ns (table below). The logic waits until the error averaged over the next window is a quarter code,
   t = 81 ns x ln(4 x 0.201 x step), 8 to 33 clk_ctrl cycles instead of 8 to 75. The bench's DAC model settles with
   81 ns.
3. **A recount on a tie.** When the last two codes lie equally far from target in half counts, both are counted
   once more and the sums decide.

The fine DAC's time constant comes from a hand-run deck at each corner: the bias block (blocks/bias.sp as committed
with this note) with its fine bits stepped from code 0 to 31 at 1 us, back to 0 at 2.5 us, then to 15, 16 and 17,
20 fF of routing on vfine, and the drawn ILFD's extraction (make extraction) at coarse code 2 with its tank held at
vdd18 and no tail current, so that its varactors hold their DC bias. Each run took about 40 s of CPU. The time
constant is (t90 - t10) / ln 9 of each step.

| Corner | Code 0 to 31 (ns) | Code 31 to 0 (ns) | Code 16 to 17 (ns) | vfine at code 0 and 31 (V) |
|---|---|---|---|---|
| tt | 47.7 | 72.8 | 64.1 | 0.210, 0.977 |
| ss_hot | 53.3 | 80.6 | 72.1 | 0.218, 0.981 |
| ff_cold | 44.0 | 67.0 | 58.6 | 0.207, 0.974 |

The step from 15 to 16 glitches as its bits change and gives no time constant. The extra 30 uA come from vin.

## Second failure: the cold start without the filter capacitor

The first form of the faster DAC also left out its 0.25 pF filter capacitor (42 to 76 ns). In the CI run of commit
432f0ae the coldstart bench at ff_cold then passed its 24 minutes in its vin-first run: from about 1.69 us, with vdd
still off and vdd18 near 4 mV, ngspice went on at steps near 20 fs, and had reached 1.693 us after 70,333 points.
Nothing on the saved nodes moved by more than 0.3 uV in the last picosecond. Three hand-run copies of that deck to
2.5 us (ff_cold, one thread each) took 6.3 s with the former bias block and 7.2 s with the new DAC and its capacitor,
while the new DAC without it was still crawling after two minutes. The capacitor stays: with it vfine does not rest
on the varactors' and wells' capacitance alone. The coldstart bench at ff_cold then ran its vin-first run in 3,512
points and 86 s of CPU (`signoff sim`, the blocks as committed with this note).

## Attempts

Each row is the logic's time from pgood to lock and its trim at each target, on the tables of the drawn ILFD
(locktime bench's tables, model around the logic, run as `python -m tb.locktime CORNER`):

| Attempt | tt | ss_hot | ff_cold |
|---|---|---|---|
| 1. Whole counts, 185 ns DAC (former logic) | trim at 11.75 GHz 0.96% low | every target met, 8.328 us | trim 0.86 to 0.92% off at every target |
| 2. Half counts in the trim search, 185 ns DAC | met, 11.400 us | met, 9.471 us | trim at 12.0 GHz 0.90% high (code 44 counted exactly target after a four-code step) |
| 3. Half counts, a 76 ns DAC with waits to a quarter code | met, 9.109 us | met, 7.936 us | met, 7.999 us |
| 4. As 3, on the tables of the 76 ns DAC | trim at 11.75 GHz 0.94% low (code 74 counted 201 and code 73 199 half counts) | met, 8.791 us | met, 8.427 us |
| 5. As 4, with the recount on a tie | met, 10.050 us | met, 8.791 us | met, 8.427 us |
| 6. As 5, with the DAC's 0.25 pF capacitor kept (81 ns), waits and tables to match | met, 9.904 us | met, 7.992 us | met, 8.263 us |

Attempts 1 to 3 ran on the tables made with the former DAC, 4 and 5 on those of commit a00dc6a, and 6 on the tables
committed with this note. With the cold start to pgood in front, lock_time_us in attempt 6 is 18.135, 18.768 and
14.676 us at tt, ss_hot and ff_cold (locktime benches of make tables, tables and cold start from the schematic with
the drawn ILFD's extraction, lock from the model around the logic). In attempt 6 only the 12.0 GHz target at tt
recounts.

The logic bench then passes every case but first_probe_narrow, which now fails its band search instead of its trim.
With the plan's 4.5% lock range at ss_hot the first probe reads the free-running ring, and both side probes, five
fine codes (about 6%) down and up, read unlocked too. With side probes seven codes out it still fails (attempt 5's
tables), so the side step stays at five. The case stays a listed miss, with this reason. The drawn ILFD's lock range
is at least 7.47%, where first_probe_unlocked, with an 8% range, now locks with its trim 0.04% off.

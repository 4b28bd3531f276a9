# vco_en edges on the running rail

## Bench

The sequence bench (`benches/sequence.py`) runs the whole top level on transistors, with the drawn ILFD's
extraction, through the two vco_en edges that the logic makes after pgood. Both runs use the codes that the logic
applies at the edge: the trim from the bench's own trim search at the corner, band 8 (the first band probe) and
preset high, so vctrl sits at vmid. The reference is quiet. vco_en comes from vdd as a 60 ps edge through 100 ohm,
60 ns into each run. The rise run starts from the state with vco_en low and the ring free-running, and the fall run
from the state with the VCO running. Each state comes from a 24 ns run of the oscillators on a held rail, as the
loop bench's running state does.

A span runs from 50 ns before the edge until the rail is back within 5 mV of its mean over those 50 ns. The rail is
back once its mean over 2 ns has stayed within 5 mV for 20 ns after the VCO has started or stopped, and, if it is
still moving away from its level, its trend over those 20 ns keeps it within 5 mV until 0.3 us after the edge. The
regulator's answer to a load step peaks about 0.3 us after the step (ldo-tail-step.md), and a run that long is not
affordable. A run that ends before the rail is back fails the bench.

The edge runs take twice the VCO step. At tt with the steered tail, a hand-run of the bench's rise deck at that step
gave the same level (1.79812 V), the same lowest and highest rail (1.7930 and 1.7984 V), a rail 0.1 mV higher at
120 ns, the same trend (-0.058 mV/ns) and an lv stress 0.3 mV lower than the bench's run at the VCO step, in 556 s of
CPU (39,658 time points) against 944.0 s.

## Failure: the rail is not back by the run's end

Every figure below comes from `signoff sim` of the sequence bench (schematic, ILFD extracted). The first table has
the VCO tail switched at its source, with the edge runs at the VCO step, and the second has the tail steered into a
dump device while vco_en is low, with the edge runs at twice the VCO step except at tt. Every run lasts 120 ns, so
the figures cover the 60 ns after each edge. The tt run with the steered tail was made before the bench judged the
rail's trend, and its rise span then ended 22 ns after the edge with the rail read as back. Its figures below come
from the same run's waveforms judged again by the bench's present code.

| Tail switched at its source (tt) | vco_en rise | vco_en fall |
|---|---|---|
| level before the edge | 1.7989 V | 1.7935 V |
| vdd18 from the span's start to the run's end | 1.6475 to 1.7991 V | 1.7926 to 2.0326 V |
| vdd18 at 120 ns, from its level | -149.0 mV, still falling | +236.4 mV, still rising |
| falls of pgood | 0 | 0 |
| lv stress | 1.314 V | 1.314 V |
| CPU of the edge run | 932.2 s | 956.0 s |

| Tail steered | tt rise | tt fall | ss_hot rise | ss_hot fall | ff_cold rise | ff_cold fall |
|---|---|---|---|---|---|---|
| level before the edge (V) | 1.7981 | 1.7930 | 1.8058 | 1.8038 | 1.7926 | 1.7823 |
| vdd18 from the span's start to the run's end (V) | 1.7930 to 1.7984 | 1.7921 to 1.8045 | 1.8055 to 1.8170 | 1.7932 to 1.8043 | 1.7769 to 1.7931 | 1.7802 to 1.8131 |
| vdd18 at 120 ns, from its level (mV) | -4.8 | +11.4 | +11.0 | -10.6 | -15.3 | +30.5 |
| trend at 120 ns (mV/ns) | -0.058 | +0.127 | +0.142 | -0.115 | -0.173 | +0.299 |
| falls of pgood | 0 | 0 | 0 | 0 | 0 | 0 |
| lv stress (V) | 1.314 | 1.314 | 1.242 | 1.242 | 1.376 | 1.376 |
| CPU of the edge run (s) | 944.0 | 858.8 | 458.8 | 433.1 | 649.3 | 659.4 |

The lv stress is that of a flip-flop of the PFD (xtop.xpfd.xffb.xset) at every corner, so neither edge sets it.
pgood can't fall within these runs in any case, because its glitch filter needs about 1 us.

### Cause

With the tail switched at its source the whole tail step reaches vdd18 (ldo-tail-step.md). With the tail steered,
a residual step remains, and its sign changes with the corner. The bench's held-rail state runs draw 13.424 mA from
vdd18 with vco_en low and the ring running and 13.681 mA with the VCO running at tt (both at 1.7985 V), so the rail
sees 0.257 mA more with vco_en high. At ss_hot they draw 12.319 and 12.197 mA (1.806 V), 0.122 mA less, and at
ff_cold 14.746 and 15.282 mA (1.793 V), 0.536 mA more. The regulator answers such a step over microseconds, far
beyond the run. Note that the fall run's rail was not steady before its edge either. At tt it rose from 1.7924 to 1.7941 V over the 50 ns before the edge while the VCO's swing settled
from 1.188 to 1.157 V, and at ff_cold it fell from 1.7930 V at the start to a level of 1.7823 V, so the state's 24 ns run leaves the VCO's bias networks short of their end values.

### Fix

Not applied in the bench's scope. The residual load difference across vco_en must fall to some tens of microamps,
or the regulator must hold the rail within 5 mV for such a step. The fall run's start needs a longer state run.

## Bench failure: the rail drifted before the edge

The first version of the bench preset every node of the bias block from the state run, as the loop bench does. In
the operating point those presets put vref at 0.9059 V against 0.9000 V without them, and vdd18 at 1.8112 V against
its regulated 1.7995 V. Once released, the rail fell by 0.2 mV/ns (1.8106 V over the first 5 ns, 1.8005 V at
55 to 60 ns, rise run at tt, tail switched at its source), so it was already 4.7 mV under its own level at the
edge.

### Fix

The bias block's own nodes are left to the operating point. A hand-run of the oscillator deck at tt with those
presets dropped held vref at 0.90000 V and drifted by 0.02 mV/ns, and in the bench's rise run the rail then moved
by 0.1 mV over the 50 ns before the edge (1.7982 to 1.7981 V, tail steered).

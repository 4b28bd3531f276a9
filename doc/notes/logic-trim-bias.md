# Trim search one code high

## Failure

With the final trim checked against eight times the reference, the ff_cold cases ended on code 11 at +0.81% where
code 10 lay at +0.16% (logic bench, ff_cold tables).

## Cause

The successive approximation kept a fine trial that counted up to one above target, so a code 0.6% high could be kept
and the closing comparison then looked only at that code and the one above. The coarse search had the same tolerance
and could take a coarse code up to 4% above target, which no fine code below it can undo.

## Fix

A fine trial is kept only when it counts at or below target, and the closing comparison with one count of tolerance
picks the nearer of the two. A coarse code is taken only when it counts under target, since the fine range below
overlaps it by about one coarse count.

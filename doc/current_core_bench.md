# Current core bench

This file is written by woolly_cells.bench (`make bench`). Do not edit it.

## 1 Bench

The extracted current core sits with OUTP at the lowest output voltage of its corner, GATEP at the
supply, GATEN at ground and its bias lines at the voltages that the sizing step predicts. An operating
point gives the unit current and a small-signal analysis at 1 Hz gives the output resistance rL of
the whole stack. The figures below come from the run `make bench` on 2026-12-22 at commit 8728bf3.

## 2 Results

The table compares the bench with the tool's prediction at each corner.

| corner | lowest output (V) | predicted current (uA) | measured current (uA) | error | predicted rL (Mohm) | measured rL (Mohm) | ratio |
|---|---|---|---|---|---|---|---|
| tt | 1.550 | 10.00 | 11.129 | +11.3 % | 793.8 | 962.9 | 1.21 |
| ss | 1.320 | 10.00 | 10.914 | +9.1 % | 404.2 | 448.8 | 1.11 |
| ff | 1.772 | 10.00 | 10.875 | +8.7 % | 782.7 | 984.6 | 1.26 |

The comparison holds when the current is within 20 % of the prediction and rL
within a factor of 1.5 of it. The test suite makes the same comparison at tt.

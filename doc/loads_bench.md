# Loads bench

This file is written by woolly_cells.benches.loads (`make bench`). Do not edit it.

## 1 Bench

Each output of dac6 has one load to VDDA, 2 segments of sky130_fd_pr__res_high_po_5p73 (W = 5.73 um, L = 12.73 um) in parallel. The extracted loads cell sits with VDDA at the corner's supply, VSSA at ground and each output held by a voltage source at VDDA less the full-scale swing of that corner: 63 unit currents of 10 uA times the record's load value. Each load thus carries the full-scale current, and an operating point gives its resistance as its drop over its current. The figures below come from the run `make bench` on 2026-12-23 at commit 8df6257.

The extraction counts capacitance only, so the resistance of the wires between the pins and the segments is not in these figures.

## 2 Corners

The table compares each extracted load with the record's value of one load at the same corner.

| corner | VDDA (V) | full-scale current (uA) | swing (V) | record (ohm) | OUTP (ohm) | error | OUTN (ohm) | error | holds |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.80 | 630 | 0.2501 | 396.91 | 396.91 | +0.000 % | 396.91 | +0.000 % | yes |
| ss | 1.62 | 630 | 0.3001 | 476.27 | 476.27 | +0.000 % | 476.27 | +0.000 % | yes |
| ff | 1.98 | 630 | 0.2083 | 330.65 | 330.65 | +0.000 % | 330.65 | +0.000 % | yes |

A load holds when it is within 1 % of the record. The test suite makes the same comparison at tt.

## 3 Mismatch at tt

With k of the N = 63 unit currents I steered to OUTP, V(OUTP) = VDDA - k I RP and V(OUTN) = VDDA - (N - k) I RN, so V(OUTN) - V(OUTP) = k I (RP + RN) - N I RN. The output is a straight line in k, so a mismatch between the loads adds gain and offset error but no INL. Its end points are -N I RN at code 0 and N I RP at code N, so the end-point LSB is I (RP + RN). The two single-ended full scales, N I RP and N I RN, differ by N (RP - RN) / (RP + RN) LSB, the gain error. At the mid-scale point k = N / 2 the output is (N / 2) I (RP - RN), an offset of half the gain error. Both are positive when RP is the larger load.

The kit's tt_mm section sets MC_MM_SWITCH = 1, and its res_high_po model scales each segment's body sheet resistance by a Gaussian term of 2.06 % / sqrt(W L) and its head resistance by one of 6.30 % / sqrt(W), W and L in um, each drawn per instance. The 40 samples confirm it: the loads vary from seed to seed and between OUTP and OUTN.

The table gives the statistics over the 40 samples, seeds 1 to 40 with one mismatch sample each. Sigma is the sample standard deviation.

| figure | largest magnitude (LSB) | mean (LSB) | sigma (LSB) |
|---|---|---|---|
| gain error | +0.3029 | +0.0154 | 0.1078 |
| offset at mid scale | +0.1514 | +0.0077 | 0.0539 |

Each sample's loads and their effect on V(OUTN) - V(OUTP) are listed below.

| seed | RP (ohm) | RN (ohm) | RP - RN (ohm) | gain error (LSB) | offset (LSB) |
|---|---|---|---|---|---|
| 1 | 397.238 | 398.124 | -0.886 | -0.0701 | -0.0351 |
| 2 | 398.239 | 396.270 | +1.968 | +0.1561 | +0.0780 |
| 3 | 398.025 | 395.711 | +2.314 | +0.1837 | +0.0918 |
| 4 | 397.128 | 397.087 | +0.041 | +0.0033 | +0.0016 |
| 5 | 396.968 | 395.387 | +1.581 | +0.1257 | +0.0628 |
| 6 | 396.953 | 396.552 | +0.402 | +0.0319 | +0.0159 |
| 7 | 397.619 | 397.842 | -0.224 | -0.0177 | -0.0089 |
| 8 | 397.655 | 396.093 | +1.562 | +0.1240 | +0.0620 |
| 9 | 396.722 | 396.643 | +0.078 | +0.0062 | +0.0031 |
| 10 | 399.410 | 395.588 | +3.822 | +0.3029 | +0.1514 |
| 11 | 396.579 | 397.702 | -1.123 | -0.0891 | -0.0445 |
| 12 | 397.571 | 396.245 | +1.326 | +0.1052 | +0.0526 |
| 13 | 396.725 | 397.290 | -0.565 | -0.0449 | -0.0224 |
| 14 | 397.433 | 398.472 | -1.038 | -0.0822 | -0.0411 |
| 15 | 397.360 | 398.753 | -1.393 | -0.1102 | -0.0551 |
| 16 | 397.375 | 397.608 | -0.233 | -0.0185 | -0.0092 |
| 17 | 397.633 | 397.289 | +0.345 | +0.0273 | +0.0137 |
| 18 | 397.711 | 396.157 | +1.554 | +0.1233 | +0.0617 |
| 19 | 396.856 | 396.545 | +0.312 | +0.0247 | +0.0124 |
| 20 | 397.368 | 396.469 | +0.899 | +0.0713 | +0.0357 |
| 21 | 397.559 | 396.852 | +0.707 | +0.0560 | +0.0280 |
| 22 | 397.239 | 398.991 | -1.752 | -0.1386 | -0.0693 |
| 23 | 395.701 | 396.122 | -0.421 | -0.0335 | -0.0167 |
| 24 | 395.401 | 397.489 | -2.088 | -0.1659 | -0.0830 |
| 25 | 395.947 | 396.583 | -0.636 | -0.0506 | -0.0253 |
| 26 | 397.222 | 397.001 | +0.221 | +0.0175 | +0.0088 |
| 27 | 396.978 | 397.171 | -0.193 | -0.0153 | -0.0076 |
| 28 | 397.676 | 395.785 | +1.891 | +0.1501 | +0.0751 |
| 29 | 398.244 | 396.043 | +2.201 | +0.1746 | +0.0873 |
| 30 | 396.601 | 397.150 | -0.549 | -0.0436 | -0.0218 |
| 31 | 397.417 | 399.581 | -2.164 | -0.1710 | -0.0855 |
| 32 | 395.752 | 397.661 | -1.909 | -0.1516 | -0.0758 |
| 33 | 396.456 | 396.054 | +0.402 | +0.0320 | +0.0160 |
| 34 | 395.996 | 397.872 | -1.876 | -0.1488 | -0.0744 |
| 35 | 397.788 | 397.474 | +0.314 | +0.0249 | +0.0124 |
| 36 | 397.958 | 396.157 | +1.801 | +0.1429 | +0.0714 |
| 37 | 396.999 | 397.000 | -0.001 | -0.0001 | -0.0001 |
| 38 | 396.552 | 396.959 | -0.407 | -0.0323 | -0.0161 |
| 39 | 396.423 | 395.722 | +0.701 | +0.0558 | +0.0279 |
| 40 | 397.549 | 396.796 | +0.753 | +0.0597 | +0.0299 |

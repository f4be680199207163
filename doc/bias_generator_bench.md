# Bias generator bench

This file is written by woolly_cells.benches.bias_generator (`make bench`). Do not edit it.

## 1 Benches

Every bench below runs the extracted bias generator with extracted current cores at tt, ss and ff. IBIAS is an ideal 10 uA source from VDDA into VB_CAS. The figures come from the run `make bench` on 2026-12-23 at commit 8df6257.

## 2 Operating point

One current core sits with OUTP at the lowest output of its corner and GATEP at the supply. The table gives its current against IBIAS (limit 2 %), the drop across RB against its window and against IBIAS times the resistor's own value from the sizing step (within 1 %), the room between the IBIAS pin and VDDA, and the margins of the reference source and cascode above their saturation voltages from the gm/ID tables at the measured node voltages.

| corner | unit current (uA) | copy error | RB drop (V) | window (V) | IBIAS x RB (V) | IBIAS room (V) | source margin (mV) | cascode margin (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 10.001 | +0.01 % | 0.314 | 0.182 to 0.668 | 0.314 | 0.658 | 113 | 373 |
| ss | 9.996 | -0.04 % | 0.361 | 0.228 to 0.493 | 0.361 | 0.430 | 114 | 284 |
| ff | 10.004 | +0.04 % | 0.267 | 0.149 to 0.697 | 0.267 | 0.888 | 102 | 448 |

The bias lines that the generator gives are those that the sizing step solved for the drawn devices when they lie within 5 mV of the record. The table gives each line and its difference.

| corner | VB_SRC (V) | against the record (mV) | VB_CAS (V) | against the record (mV) | holds |
|---|---|---|---|---|---|
| tt | 0.8278 | +0.00 | 1.1420 | -0.14 | yes |
| ss | 0.8294 | +0.00 | 1.1901 | -0.17 | yes |
| ff | 0.8249 | +0.00 | 1.0919 | -0.11 | yes |

## 3 Start-up and single operating point

VDDA, IBIAS and the core's terminals ramp from zero over 1 us, and the transient starts with every node at zero. A line has settled once it stays within 1 mV of the operating point. The sweep takes IBIAS from 0 to 20 uA and back in 0.5 uA steps; a single operating point shows as the two sweeps agreeing within 1 mV, both lines rising with IBIAS and the sweep meeting the operating point at the nominal IBIAS.

| corner | VB_CAS settles (us) | VB_SRC settles (us) | up against down (mV) | lines at zero IBIAS (mV) | single |
|---|---|---|---|---|---|
| tt | 1.10 | 1.08 | 0.000 | 0.0, 0.0 | yes |
| ss | 1.14 | 1.11 | 0.000 | 0.0, 0.0 | yes |
| ff | 1.08 | 1.06 | 0.000 | -0.0, -0.0 | yes |

## 4 Kick of a full-scale step

All 63 extracted current cores steer from OUTN to OUTP at once, into the extracted loads with 1pF on each output. The rising gate leads the falling one by 50 ps, and the step is timed from the middle of the two edges. The same deck with ideal sources on VB_CAS and VB_SRC, at the generator's own voltages, is the reference: the error is the difference of V(OUTN) - V(OUTP) between the two runs 4 ns after the step, in the LSB of the reference run. The limit is 0.1 LSB. The derivation's figure comes from woolly_cells.decoupling for the capacitors drawn.

| corner | error (LSB) | derivation (LSB) | VB_CAS change (mV) | VB_SRC change (mV) |
|---|---|---|---|---|
| tt | +0.0005 | -0.0013 | -0.045 | +0.003 |
| ss | +0.0002 | -0.0013 | -0.040 | +0.002 |
| ff | +0.0008 | -0.0012 | -0.048 | +0.004 |

At the design point the kick is too small for a comparison that could fail a factor of 2, so the derivation is compared with the bench at ss with 0.6 fF added from OUTP to VB_SRC and from OUTN to VB_CAS in every core, about the coupling that the output straps had before the VSSA shields. The comparison holds within a factor of 1.5 in the same sense.

| corner | added (fF) | bench (LSB) | derivation (LSB) | ratio | holds |
|---|---|---|---|---|---|
| ss | 0.6 | -0.314 | -0.315 | 1.01 | yes |

# dac6 cell sizing

This file is written by woolly_cells.document (`make doc`) from the design record made by `make record` on 2026-12-23 at commit 8df6257. Edit the template woolly_cells/templates/sizing.md.j2, not this file.

## 1 Design

The current core of each dac6 cell is a unit source, a cascode above it and a differential pair of switches above the cascode, all nfet_01v8. The tool sizes them in that order from its own gm/ID tables (nfet_01v8 at tt, ss and ff, W = 1 um, L from 0.15 um to 4 um, VGS and VDS to 2.0 V, VSB to 1.5 V) and its own Pelgrom fit, with the table current of each device corrected to that of the device as drawn (section 6). The sizes below are those of the record named above.

| device | W (um) | L (um) | fingers | choice |
|---|---|---|---|---|
| unit source | 2.42 | 2.0 | 1 | gm/ID 7.0 at tt, smallest gate area that holds every corner |
| cascode | 3.14 | 0.5 | 1 | gm/ID 14.0 at tt, shortest length that holds every corner |
| switch | 0.74 | 0.15 | 1 | minimum length, gm/ID 12.0 at tt |

The unit cell adds the matrix switching logic and the latch above the current core, sized in sections 9 to 11 with pfet_01v8 beside nfet_01v8.

Each load is 2 segments of sky130_fd_pr__res_high_po_5p73 in parallel, each L = 12.73 um long. The bias resistor RB is 31.4 kohm of sky130_fd_pr__res_xhigh_po_0p35, L = 4.29 um.

## 2 Unit source

The random part of the INL budget allows a unit-current sigma of 2.0 %. The mismatch of one source follows the Pelgrom law

    sigma(dI/I)^2 = (gm/ID)^2 AVT^2 / (W L) + ABETA^2 / (W L)

The fit to 200 devices at each of four geometries (tt, fixed seeds) gives AVT = 3.94 mV um and ABETA = 0.49 % um, with an rms error of 24 % over its 28 points. The kit draws a threshold shift whose spread carries an extra length and width factor besides 1/sqrt(W L), so the two-term law reads low on small devices and high on large ones (worst -45 % at W = 0.5 um, L = 0.5 um). The tool therefore ranks candidates by the fit and then runs 200 copies of the chosen source (seed 7401) before it accepts it.

For each swept length and each gm/ID from 4 to 16, the tables give the width that carries 10 uA, and the fit gives its sigma. Of the 64 candidates, the smallest gate area whose stack keeps its headroom at every corner is W = 2.42 um and L = 2.0 um at gm/ID 7.0 in the tables. As drawn, it carries the unit current at gm/ID 7.10 at tt (section 6). Its predicted sigma is 1.27 %, and the mismatch run of the drawn source at that gm/ID gives 1.23 %. Smaller sources carry the same current at a lower gm/ID, and their larger overdrive leaves the source short of its margin. 21 combinations of source and cascode were tried.

## 3 Cascode and output resistance

The thesis models the matrix as K sources of current I and output resistance rL in parallel with the load (Vout = -(K I)(RLOAD || rL/K), 10-bit double-segmented thermometer-coded current steering DAC, section 3.6). For one output this is

    V(K) = K I R rL / (rL + K R)

where R is the load. To first order in R/rL, V(K) = K I R (1 - K R / rL). The end-point line runs through V(0) = 0 and V(N), so the deviation from it at code K is

    INL(K) = V(K) - (K/N) V(N) = K (N - K) I R^2 / rL

which is largest at mid code. With one LSB equal to I R, the single-ended INL is

    INL = N^2 R / (4 rL)   LSB

For dac6, N = 63. A limit of 0.1 LSB at the worst corner needs rL of at least N^2 R / (4 x 0.1). The differential output V(OUTN) - V(OUTP) holds K sources on one load and N - K on the other, so the bow is odd about mid code and cancels to first order.

rL is the output resistance of the whole stack. Each stage above the source multiplies the resistance below it by its intrinsic gain:

    r(n) = r(n-1) + ro(n) + (gm(n) + gmb(n)) ro(n) r(n-1)

with r(0) = ro of the source. The conducting switch is saturated and counts as a second cascode. The tool evaluates the stack at the lowest output voltage of each corner with the tables' gm, gmb and gds at the solved node voltages, each scaled by the device's ratio of section 6, and takes the shortest cascode length that keeps the single-ended INL under the limit at the worst corner and keeps the headroom of section 5. The exact curve V(K) is used for the figure, and the first-order formula serves as its check in the tests.

The table below gives rL and the INL due to rL at each corner.

| corner | load (ohm) | rL (Mohm) | rL needed (Mohm) | single-ended INL (LSB) | differential INL (LSB) |
|---|---|---|---|---|---|
| tt | 396.9 | 811 | 3.9 | 0.0005 | 2.9e-09 |
| ss | 476.3 | 461 | 4.7 | 0.0010 | 1.3e-08 |
| ff | 330.7 | 731 | 3.3 | 0.0004 | 2.5e-09 |

The worst corner is ss with 0.0010 LSB.

## 4 Loads and bias resistor

Each load is sized for 396.8 ohm at tt, so that 630 uA gives 0.25 V. Its value at each corner comes from an operating point of the kit's res_high_po in the combined sky130.lib.spice, with that corner's resistor section and temperature, so the temperature coefficients are included.

Each segment is sized for 2 times the load, and the value below is that of the segments in parallel.

RB sets the cascode gate above the source gate by IBIAS x RB. That drop must exceed the cascode's overdrive plus its body-effect threshold shift, so that the reference source stays saturated, and stay below the cascode's threshold, so that the reference cascode stays saturated. The IBIAS pin sits at VB_CAS, and the user's current source needs 0.3 V between it and VDDA, which closes the window further at ss. RB drifts with its corner, so each corner's window is referred to tt through the corner value of its resistor, and the tool puts RB in the middle of the range that all corners share. The middle of the tt window alone would put the IBIAS pin too close to VDDA at ss. The table below gives each window and the drop across RB at that corner.

| corner | RB scale | window low (V) | window high (V) | IBIAS x RB (V) |
|---|---|---|---|---|
| tt | 1.000 | 0.182 | 0.668 | 0.314 |
| ss | 1.149 | 0.228 | 0.493 | 0.361 |
| ff | 0.850 | 0.149 | 0.697 | 0.267 |

The tool then finds the length of RB from two operating points of the resistor at tt and checks the drop of the drawn length at every corner against its window. The table below gives the drawn resistor's value at each corner.

| corner | RB (kohm) | IBIAS x RB (V) |
|---|---|---|
| tt | 31.43 | 0.314 |
| ss | 36.09 | 0.361 |
| ff | 26.71 | 0.267 |

## 5 Headroom

The node voltages below are solved from the tables at the lowest output of each corner, with the switch gate at the supply and each device's current density divided by its ratio of section 6. A margin is the node's saturation room less its target (source 100 mV, cascode 50 mV, switch 50 mV), and for the IBIAS pin its room to VDDA less 300 mV. Every margin must be positive.

| corner | supply (V) | lowest output (V) | common node (V) | source drain (V) | VB_SRC (V) | VB_CAS and IBIAS pin (V) | source margin (mV) | cascode margin (mV) | switch margin (mV) | IBIAS pin margin (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.8 | 1.550 | 0.867 | 0.345 | 0.828 | 1.142 | 13 | 362 | 539 | 358 |
| ss | 1.62 | 1.320 | 0.690 | 0.405 | 0.829 | 1.190 | 14 | 95 | 444 | 130 |
| ff | 1.98 | 1.772 | 1.065 | 0.289 | 0.825 | 1.092 | 2 | 637 | 592 | 588 |

The smallest margin is that of the source at ff, 1.7 mV. The cascode margin is smallest at ss, and the crossing of the switch gates pulls the common node down further during a transition, so section 11 sizes the latch against the cascode's saturation there.

## 6 Operating point of the drawn devices

The tables are swept at W = 1 um, and the kit's models are binned by width, so a device drawn at another width carries another current at the same terminal voltages. The method of this record is the table current corrected by an operating point of each drawn device. The tool holds each drawn device of the current core, and the reference cascode of the bias generator, at the terminal voltages that the last solution gave, in one ngspice operating point a corner. The ratio of its current to the table's current density times its drawn width divides the density that the device must carry, and scales its gm, gmb and gds. The node voltages are then solved again, and the two steps repeat until no ratio moves by more than 0.01 %. Every pair of source and cascode of sections 2 and 3 is judged with its own ratios, so the choice is that of the drawn devices. Saturation voltages and capacitances are read from the tables at the solved voltages without a ratio.

The table below gives the ratios of the record at each corner, after 4 solutions, and the gm/ID at which the drawn devices of the cell run.

| corner | unit source | cascode | reference cascode | switch | gm/ID source | gm/ID cascode | gm/ID switch |
|---|---|---|---|---|---|---|---|
| tt | 1.1039 | 1.1676 | 1.1692 | 1.0040 | 7.10 | 14.62 | 11.90 |
| ss | 1.0836 | 1.3066 | 1.3002 | 1.0189 | 5.78 | 12.11 | 9.89 |
| ff | 1.0768 | 1.0242 | 1.0319 | 0.9648 | 8.51 | 17.10 | 14.40 |

The test suite runs the schematic current core at the VB_SRC and VB_CAS of section 5, with both outputs at the lowest output voltage, and requires the unit current within 1 % of 10 uA at every corner. It also feeds the extracted bias generator with the unit current and requires VB_SRC and VB_CAS within 5 mV of the record at every corner. The current core bench report (section 2) gives the same current of the schematic and the extracted core, and the bias generator bench report (section 2) the lines.

## 7 Decoupling of the bias lines

A full-scale step from code 0 to code 63 moves OUTP down and OUTN up by the full swing, and they stay there. The sources and cascodes end at the node voltages they started from, because the conducting switch has its drain at the lowest output in both states. Their gate-drain and gate-source capacitances carry the dip of the common node during the transition and give that charge back within it. What stays on a line is the charge coupled from the output straps, which only the bias generator can remove, and the lines are slow: VB_SRC sees the reference source as a diode of about 1/gm, and VB_CAS reaches it only through RB.

One mV held on VB_SRC moves every unit current by gm/ID x 1 mV. At the top code all of it flows in one load, while one LSB of V(OUTN) - V(OUTP) is twice the unit current times a load, so the error is N gm/ID x 1 mV / 2 LSB, about 0.22 LSB at the drawn source's gm/ID at tt.

In the first layout of the current core, the output straps ran 0.74 um from the bias straps over the whole cell height. The bias generator bench report (section 4) shows what a coupling of that size does: with 0.6 fF from each output to a line in every core, the error 4 ns after the step at ss is about a third of an LSB, and by the model below the lines would need 16 pF on VB_SRC and 5 pF on VB_CAS to hold it to 0.1 LSB. The current core therefore has a VSSA shield on metal 3 between each output strap and the bias strap beside it, and the extracted coupling between them falls to a few aF per cell.

The tool models the lines as three nodes: VB_CAS (A), VB_SRC (B) and the middle nodes of the 63 cells lumped (M). IBIAS is a current source, so A reaches B only through RB. B sees the reference source's gm. Each cascode follows A with its source, so M joins A through the cascodes' gate-source capacitance and B through the sources' gate-drain capacitance, while the common node above it is held by the conducting switch. The capacitances and conductances are read from the tables at the solved node voltages of each corner, the conductances scaled by the ratios of section 6, and the wiring capacitances come from the extracted current core. The kick is the charge that the outputs' swing puts on each node through its extracted coupling. The network C dV/dt = -G V starts from the kick shared over C and is solved exactly, and the error is the change of the cascode current at 4 ns.

Each line gets an inversion-mode nfet_01v8 capacitor of at least its own gate load, which halves the swing of the transition dip on each line. The tool grows both capacitors by a quarter at a time while the error at ss exceeds 0.1 LSB. The figures of this section come from the decoupling step, `make build/design/bias_generator.json` on 2026-12-23 at commit 8df6257. The table below gives the lines at ss with the capacitors drawn.

| line | gate load (pF) | wiring (pF) | capacitor (pF) | fingers x W / L (um) | kick (fC) |
|---|---|---|---|---|---|
| VB_SRC | 1.720 | 0.149 | 1.721 | 11 x 11.15 / 2.0 | -0.0331 |
| VB_CAS | 0.491 | 0.106 | 0.492 | 4 x 8.22 / 2.0 | +0.0112 |

The error that the model predicts 4 ns after the step is given below for each corner. The model counts only the charge from the output straps. It leaves out the clock, decoder and cell lines, whose coupling moves the bias lines far more on the extracted block, so these figures bound no settling of the whole block (design review table, DR20). The bias generator bench report holds the extracted bench beside it.

| corner | predicted error (LSB) |
|---|---|
| tt | -0.0013 |
| ss | -0.0013 |
| ff | -0.0012 |

## 8 Load layout and current density

The 4 segments of the two loads lie in one row between a dummy segment at each end, in common-centroid order (P N N P for two segments a load), so that a linear gradient moves both loads alike. The dummies have every terminal on VSSA.

Wires that carry the full-scale current of 0.63 mA (VDDA, OUTP and OUTN) are sized from the average DC current density in the kit's technology LEF for the sky130_fd_sc_hd library (its DCCURRENTDENSITY AVERAGE entries for met2 to met4), which gives 2.8 mA per um of width on metal 2 and 6.8 mA per um on metals 3 and 4 at a junction temperature of 90 C. The layout writer refuses any such wire narrower than that rule needs for the full-scale current. The specification runs to 125 C, where the kit gives no figure, so the project holds the wires to the 90 C rating and has no rule to check them at 125 C.

## 9 pfet tables and process factors

The logic and the latch use pfet_01v8 as well, so the tool sweeps it on the same grid as the nfet, at every corner. ngspice reports the drain current, threshold and saturation voltage of a pfet as magnitudes, and the tables keep them so. The tables hold the model's own gm. For a short pfet in strong inversion the terminal gm is about 5 % lower, because the model has series resistance. The sizing uses only the drain current of the pfet tables.

The delay model of the thesis gives the edge of a gate as

    t = A C / (K W / L)

with C the load, W / L the driving device and A and K factors of the process (10-bit double-segmented thermometer-coded current steering DAC, section 3.4). The tool reads K from the tables as the saturation current of one square at VGS = VDS = VDD, and fits A to one inverter bench at each corner. The bench inverter has an nfet of 0.42 um and a pfet of 0.84 um, both L = 0.15 um, and drives 20 fF from a same-sized inverter. A is then the 10 to 90 % edge times K W / L over the load. The table below gives both factors at each corner.

| corner | K nfet (uA) | K pfet (uA) | fall (ps) | rise (ps) | A nfet (V) | A pfet (V) |
|---|---|---|---|---|---|---|
| tt | 71.3 | 27.5 | 200 | 292 | 1.996 | 2.251 |
| ss | 42.0 | 20.1 | 341 | 364 | 2.008 | 2.055 |
| ff | 108.1 | 34.0 | 135 | 245 | 2.035 | 2.331 |

A counts the swing, the drain capacitance of the inverter itself and the slope of its input, so it is near the supply. The test suite holds the model to a second inverter, with an nfet of 0.84 um and a pfet of 2.46 um, into 10 fF, within 30 % at tt.

## 10 Matrix switching logic

Each cell computes SELB = not (Rj (R(j+1) + Ci)) in an OAI21 and SEL in an inverter. The pull-down of the OAI21 is the nfet on Rj in series with the two nfets on R(j+1) and Ci in parallel. The pull-up is the pfet on Rj in parallel with the pfets on R(j+1) and Ci in series.

The thesis sizes the gate from two conditions. The first is equal gate capacitance on the three inputs, Cox (W1 L1 + W4 L4) = Cox (W2 L2 + W5 L5) = Cox (W3 L3 + W6 L6), with one pfet and one nfet on each input. The second is equal rise and fall times. It takes the three pfets equal and the nfets equal, which meets the first condition at once.

In the matrix a cell switches in two ways. Within a row Ci changes with Rj high and R(j+1) low, and SELB then falls through the nfets on Rj and Ci in series and rises through the pfets on R(j+1) and Ci in series. Across rows Rj changes, and SELB rises through the single pfet on Rj, which is faster. The slowest fall and the slowest rise therefore both run through two equal devices in series, and equal rise and fall need

    A_p / (K_p Wp / L) = A_n / (K_n Wn / L),  so  Wp / Wn = (A_p K_n) / (A_n K_p)

which is the ratio that balances an inverter. At tt it is 2.93. The nfets take the least width, and the pfet width is rounded up to the 10 nm grid. The inverter uses the same pair. The table below gives the devices.

| device | model | W (um) | L (um) |
|---|---|---|---|
| OAI21 nfets, three | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| OAI21 pfets, three | sky130_fd_pr__pfet_01v8 | 1.23 | 0.15 |
| inverter nfet | sky130_fd_pr__nfet_01v8 | 0.42 | 0.15 |
| inverter pfet | sky130_fd_pr__pfet_01v8 | 1.23 | 0.15 |

The ratio is fitted at tt, so the edges are equal only there. The table below gives the rise over the fall that the factors predict at each corner.

| corner | rise / fall |
|---|---|
| tt | 1.00 |
| ss | 0.73 |
| ff | 1.24 |

## 11 Latch and crossing bound

The latch is the eight-transistor ratioed latch of the thesis (section 3.5). A weak cross-coupled inverter pair holds GATEP and GATEN, and two write stacks of two series pfets pull one of them up while CLK is low: one gated by SELB, which writes GATEP, and one by SEL, which writes GATEN. In each stack the clock pfet sits next to the output, so the data pfet has charged the node between them before CLK falls. The write pulls one output up, and the other falls only once the inverter pair turns over, so the rising output leads and the switch gates cross high.

At the crossing each switch carries half the unit current, and the common node sits one switch VGS below the crossing. The cascode stays saturated while the common node is at least the source drain voltage plus the cascode's saturation voltage. The least crossing at each corner is therefore

    Vcross >= V(middle) + VDSAT(cascode) + VGS(switch, I / 2, VSB = common node)

with the middle node and the cascode's bias from section 5 and VDSAT and VGS from the tables. The switch's current density at I / 2 is divided by its ratio of section 6 at the full unit current. The test suite holds the bound to an operating point of the current core with both switch gates at it at ss: the common node lands on the lowest node that keeps the cascode saturated, within 10 mV, and the current splits evenly. The table below gives the bound at each corner.

| corner | middle node (V) | cascode VDSAT (V) | lowest common node (V) | switch VGS at I/2 (V) | least crossing (V) | fraction of VDDD |
|---|---|---|---|---|---|---|
| tt | 0.345 | 0.109 | 0.455 | 0.814 | 1.268 | 0.705 |
| ss | 0.405 | 0.140 | 0.545 | 0.841 | 1.386 | 0.856 |
| ff | 0.289 | 0.088 | 0.378 | 0.777 | 1.155 | 0.583 |

At ss the bound is 86 % of VDDD, so a crossing at three quarters of the supply would leave the cascode in triode there.

The tool sizes the latch by simulation. The hold pfets take the least size, and the hold nfets the least width and a long channel, so that the write stack overcomes them and the falling output lags. For each write width from 0.84 um to 2.52 um and each hold nfet length from 0.5 um to 1.5 um, the transition bench of the unit cell bench report runs on the schematic at every corner, in both directions, with 2 fF added on each switch gate for its wiring. The smallest latch is taken whose crossing clears the bound by 30 mV, whose common node clears the lowest common node by 10 mV, and whose latch delay from the CLK falling edge to the crossing is at most 400 ps at every corner. The margins leave room for the extracted wiring. 11 latches were tried. The chosen devices are below.

| device | model | W (um) | L (um) |
|---|---|---|---|
| write pfets, four | sky130_fd_pr__pfet_01v8 | 1.68 | 0.15 |
| hold pfets, two | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 |
| hold nfets, two | sky130_fd_pr__nfet_01v8 | 0.42 | 1.0 |

The table below gives the chosen latch's figures on the schematic, the worse direction of each.

| corner | least crossing (V) | bound (V) | lowest common node (V) | its floor (V) | latch delay (ps) |
|---|---|---|---|---|---|
| tt | 1.528 | 1.268 | 0.678 | 0.455 | 216 |
| ss | 1.434 | 1.386 | 0.581 | 0.545 | 254 |
| ff | 1.595 | 1.155 | 0.776 | 0.378 | 193 |

The switch, the cascode and RB of sections 1 to 5 hold the bound with this latch, so none of them was changed. The margin is smallest at ss, where a wider switch would lower its VGS at half the current and a wider cascode its VDSAT. The tool widens the switch by half and then doubles it when no latch holds.

The unit cell bench report measures the same figures on the extracted cell.

## 12 Decoders and line drivers

Sections 12 to 15 are written from the decoders' record, made by `make decoders` on 2026-12-23 at commit 8df6257.

Each strip decodes its bits into the thermometer lines T1 to T7 with one NAND2 or NOR2 a line at each bit above the lowest. Adding a bit m above the lines t of the lower bits gives m + t below the middle, m itself in the middle and m t above it. From positive lines the gates make the complements, !(m + t) = NOR2(m, t) and !(m t) = NAND2(m, t), and from complemented lines the positive ones, m + t = NAND2(!m, !t) and m t = NOR2(!m, !t), so the polarity changes from level to level and no line waits on an inverter. The middle line of the top level is the top bit itself, so T4 is the delayed B2 or B5 followed by its line driver alone. Every B input first passes its hold delay buffer of section 13.

Every gate is sized from the same two conditions as the cell logic. Each input drives one nfet and one pfet, and each stack is balanced by the width ratio of section 10 times its count of devices in series. The table below gives the gates of least size.

| gate | nfet W (um) | pfet W (um) | L (um) |
|---|---|---|---|
| inverter | 0.42 | 1.23 | 0.15 |
| nand2 | 0.84 | 1.23 | 0.15 |
| nor2 | 0.42 | 2.46 | 0.15 |

A line driver is a chain of inverters from a gate of least size to the line. Its load is the inputs of the extracted unit cells on the line and the wire outside them. A ramp on each input of the extracted unit cell, with SEL switching so that the Miller charge is counted, gives the capacitance of each input as its charge over the supply. The table below gives them.

| corner | ROW (fF) | ROW_NEXT (fF) | COLUMN (fF) | CLK (fF) |
|---|---|---|---|---|
| tt | 4.88 | 5.22 | 5.99 | 5.38 |
| ss | 4.87 | 5.22 | 5.99 | 5.37 |
| ff | 4.91 | 5.26 | 6.02 | 5.43 |

A row line drives ROW in one row and ROW_NEXT in the row below it, 8 cells each, and a column line drives COLUMN in 8 cells. The wire outside the cells is estimated at 0.10 fF per um over 153 um for a row line (up the row strip between its two rows and across the dummy columns), 19 um for a column line and 265 um for the clock. The table below gives the loads.

| corner | row line (fF) | column line (fF) | clock (fF) |
|---|---|---|---|
| tt | 96.1 | 49.8 | 370.7 |
| ss | 96.1 | 49.8 | 370.0 |
| ff | 96.7 | 50.1 | 374.0 |

Each chain takes the fewest inverters of the parity that gives a positive line whose taper stays within 6, sized for the largest load over the corners. A row line takes 4 inverters at a taper of 2.66, and a column line 2 at 5.10. Wide inverters are drawn with fingers of at most 1.0 um for the nfet and 2.5 um for the pfet.

## 13 Clock buffer and hold delay buffers

The clock buffer drives CLK of every latch through an even chain of inverters. Its insertion delay must stay within 300 ps at ss, and the tool asks 85 % of it of the schematic strip, which leaves the rest to the strip's own wiring. Each option below runs the column strip through every code at ss with the clock load on CLK_LATCH, and the first that fits is taken.

| stages | first stage, times the least inverter | insertion at ss (ps) |
|---|---|---|
| 2 | 4 | 272 |
| 4 | 4 | 264 |
| 2 | 8 | 206 |
| 4 | 8 | 232 |
| 2 | 16 | 159 |
| 4 | 16 | 205 |

The buffer takes 2 stages with a first stage 8 times the least inverter.

The latches close on the CLK edge that launches B, so the shortest path from a B pin to a line must outlast the clock insertion delay at ff, with 100 ps to spare. The unit cell bench report gives the latch's closing time, which is negative at every corner, but it depends on the slope of SEL, so the hold target takes no credit for it. Each B input passes two inverters, the first of them long. The table below gives the lengths tried at ff, both strips run through every code.

| first inverter L (um) | shortest path (ps) | needed (ps) |
|---|---|---|
| 0.15 | 165 | 226 |
| 0.25 | 171 | 226 |
| 0.5 | 195 | 226 |
| 1.0 | 231 | 226 |
| 2.0 | 286 | 226 |

The delay buffers take L = 1.0 um. The table below gives the schematic strips with these sizes at every corner. The paths run from the 50 % point of a B change to the 50 % point of the line.

| corner | row shortest (ps) | row longest (ps) | column shortest (ps) | column longest (ps) | clock insertion (ps) |
|---|---|---|---|---|---|
| tt | 374 | 639 | 337 | 600 | 158 |
| ss | 597 | 929 | 551 | 873 | 206 |
| ff | 260 | 457 | 231 | 431 | 126 |

## 14 Predicted edges

The tool predicts the 10-90 % rise and fall of every gate output in two steps. The first is the edge for a sharp input, A C / (K W / L), with A of section 9, K at the device's own length, and W that of the stack's devices over their count in series. C is the inputs that the node drives, its line load, the wire, and the drains of the gate itself, with the node inside a stack for an edge through that stack. The second adds s times the slower edge of the gate's inputs in the opposite sense, in signal order from the B pins and CLK, whose edges are those of the bench. Before layout the wire is 1 fF a node. For the extracted strips it is each net's wiring capacitance in the extracted netlist, and each line then carries its load beyond the strip.

Two process figures enter beside A and K, and both come from the inverter bench of section 9 run once more. A was fitted with the bench's load alone, so it holds the fit inverter's own drains: a second load gives the drain load per um of device width. An input ramp of 10 ps and one of 500 ps give s. The table below gives both.

| corner | drain load (fF per um) | slope share s |
|---|---|---|
| tt | 0.538 | 0.129 |
| ss | 0.544 | 0.089 |
| ff | 0.563 | 0.169 |

The table below gives the edges of the lines and of CLK_LATCH predicted before layout. The test suite compares the prediction for the extracted strips with ngspice on them for every decoder output, line driver and clock stage at every corner, against an agreement of 30 %. The decoder bench report gives the agreement and names the edges that miss it.

| corner | row line rise (ps) | row line fall (ps) | column line rise (ps) | column line fall (ps) | CLK_LATCH rise (ps) | CLK_LATCH fall (ps) |
|---|---|---|---|---|---|---|
| tt | 67 | 67 | 120 | 120 | 114 | 114 |
| ss | 82 | 106 | 148 | 191 | 140 | 181 |
| ff | 58 | 49 | 103 | 89 | 98 | 84 |

## 15 Switching sequence

The logical rows fill the matrix centre-out. Logical row 0 sits next to the centre, and each later pair of rows takes the two places one step further out, one either side, so that a linear gradient of the unit current is cancelled pair by pair. The side that a pair fills first alternates. The columns follow the same sequence. The table below gives the physical position of each logical row and column among the active ones, counted from the bottom and from the left.

| logical index | row position | column position |
|---|---|---|
| 0 | 3 | 3 |
| 1 | 4 | 4 |
| 2 | 5 | 5 |
| 3 | 2 | 2 |
| 4 | 1 | 1 |
| 5 | 6 | 6 |
| 6 | 7 | 7 |
| 7 | 0 | 0 |

Each row line reaches its two rows through the fan-out in the row decoder strip.

A linear gradient of the unit current leaves an INL that the tool computes for this sequence. Code k = 8 r + c, with r the row bits and c the column bits, turns on every cell of the logical rows below r and the cells of logical row r in logical columns 1 to c. The cell in column 0 of the last row never turns on. A gradient g runs along the rows, from column to column, or along the columns, from row to row. The unit current in the active column or row at physical position p of n is I0 (1 + g (p - (n - 1) / 2) / (n - 1)), so the first and the last differ by g. The INL of code k is its output less k end-point LSB, counted in that LSB, where the end-point LSB is the output of code 63 over 63. The table below gives the largest INL over the codes for g = 1 % in each direction, with this sequence and, for comparison, with the rows and columns in logical order.

| gradient | this sequence (LSB) | logical order (LSB) |
|---|---|---|
| along the rows, column to column | 0.0056 | 0.0111 |
| along the columns, row to row | 0.0356 | 0.0889 |

## 16 Block layout

The block is drawn whole, 120.19 um wide and 188.87 um tall, which is 22700 um2 within its outline. The matrix of 10 x 10 cells, ring included, takes 80.00 um x 127.42 um. The row decoder strip, 24.59 um wide, lies to its left and the column decoder strip, 23.44 um tall, below it. Odd columns are mirrored so that neighbours share their switch drains and output straps, and the ring's row below the matrix is flipped so that its tap strip meets the first active row's. Cell (7,0) is drawn like the others with its source gate on VSSA.

Two rings close round the matrix, its buses, the bias generator and the loads, so that every digital line crosses them and no analog line does. A p+ tap ring on VSSA, 0.6 um wide with its contacts and metal 1, lies 1.0 um from that region, and an n-well ring on VDDA, 1.6 um wide with its n+ tap, lies 1.0 um outside it. The row lines, CLK_LATCH and the logic supplies cross the rings on metal 2, and the column lines on metal 3. The n-well ring reaches VDDA through one via stack under the VDDA pin strap.

VSSA is a metal 4 mesh over the matrix: a 1.6 um strap over every column, lying over the VSSA shield between VB_CAS and OUTN, and one over every row, with a via 3 onto the shield of every cell. The mesh joins a metal 4 plate over the buses. The VSSA pin strap rises from that plate over the bias generator and ties its bottom tap strip only, so that no matrix current runs through the bias generator's own VSSA metal on its way to the pin. The mesh also ties the p+ ring at both ends of every row strap and below every column strap.

Above the matrix the column straps drop onto metal 2 buses. The table below gives them from the bottom, with their heights. The bias lines lie lowest, so that no bias strap crosses an output bus, and the outputs lie between VSSA shields. Each output strap crosses the bias buses once, where it rises.

| bus | height (um) |
|---|---|
| VB_SRC | 0.4 |
| IBIAS | 0.4 |
| SHIELD_LOW | 0.4 |
| OUTN | 0.8 |
| SHIELD_HIGH | 0.4 |
| OUTP | 0.8 |

The pins lie on the block's edges as the table below gives. The bias generator sits at the upper left of the matrix under the IBIAS and VSSA pins, and the loads at its upper right beside the OUTP and OUTN pins.

| pin | edge | layer |
|---|---|---|
| B3 | left | m3 |
| B4 | left | m3 |
| B5 | left | m3 |
| VDDD | left | m4 |
| VSSD | left | m4 |
| B0 | bottom | m3 |
| B1 | bottom | m3 |
| B2 | bottom | m3 |
| CLK | bottom | m3 |
| IBIAS | top | m3 |
| VDDA | top | m4 |
| VSSA | top | m4 |
| OUTN | right | m3 |
| OUTP | right | m3 |

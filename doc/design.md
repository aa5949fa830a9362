# Norma mixer design document

Norma is a double-balanced Gilbert downconversion mixer on SKY130 at 1.8 V. A negative-impedance cell, `norma_yneg`, sits between the two tail nodes of the switching quad and cancels part of the switch flicker leakage and of the IM3 product, following "A Flicker Noise/IM3 Cancellation Technique for Active Mixer Using Negative Impedance" (section III, Fig. 9). This document holds the design figures as they are computed or measured. Every figure names the run that made it.

## The negative-impedance cell

The cell is the cross-coupled pMOS pair M4a/M4b with the MiM capacitor Cs between their sources and the long-channel pMOS current sources M5a/M5b from `vdd`. The M4 drains are the tail pins `ta` and `tb`. Each M4 gate is coupled to the opposite tail through a MiM capacitor Cc and biased through a `res_xhigh_po` resistor Rg from the pin `vg4` (about 0.1 V), so that M5 keeps its headroom at the cold slow corner.

| Pin | Direction | Function |
| --- | --- | --- |
| `ta`, `tb` | inout | tail nodes, M4 drains |
| `vdd`, `vss` | supply | 1.6 to 2.0 V |
| `vbp` | input | M5 gate bias from the bias block |
| `vg4` | input | M4 gate bias, about 0.1 V |
| `en` | input | enable, active high |

With `en` high, a transmission gate passes `vbp` to the M5 gates. With `en` low, the transmission gate opens and a pMOS pulls the M5 gates to `vdd`, so M5 and therefore M4 carry no current. The inverter that makes the complement of `en` draws no static current, and Rg carries none, so the cell is off apart from leakage. Cs is split into two anti-parallel halves so that each source node sees the same bottom-plate capacitance.

Every device is a repeated leaf unit, and all counts live in `design/sizes.tcl`:

| Device | Leaf | Unit | Units per side |
| --- | --- | --- | --- |
| M4a, M4b | `leaf_pfet` | pfet_01v8, W = 4 um, L = 0.15 um | 12 |
| M5a, M5b | `leaf_pfet_long` | pfet_01v8, W = 4 um, L = 0.5 um | 32 |
| Cs | `leaf_mim` | cap_mim_m3_1, 8 x 8 um | 8 in all, 4 each way |
| Cca, Ccb | `leaf_mim` | cap_mim_m3_1, 8 x 8 um | 4 |
| Rga, Rgb | `leaf_rbias` | res_xhigh_po, w = 0.35 um, l = 13.5 um | 1 |
| enable | `leaf_pfet_long`, `leaf_nfet_long` | W = 4 um, L = 0.5 um | 5 devices |

## First sizes

The first sizes come from the derived form of (19), Y_neg = -(g_m4/2)·Y_s/(g_m4 + Y_s) with Y_s = g_ds5 + jω(C_ds5 + 2C_s), and from (9). The sizing command `yneg` now computes what the cell should become from the `op` figures of the real core (see "Sizing the cell with `yneg`" below), and the redraw of the cell follows it. The mixer figures below are the first estimates at tt, 27 C, 1.8 V and the LO crossing, taken from single-finger ngspice operating points of `nfet_01v8` and `pfet_01v8` at the planned bias (4 um fingers, scaled by the unit count).

The full flicker cancellation of (9) at α = 0.2 asks for G_neg = -3.2 mS. The cell would need about 0.8 mA a side for that, twice what the current budget gives it, so we size for partial cancellation at 0.4 mA a side and keep C_neg at -C_tail/2. With g_m4 fixed by the current, (19) with g_ds5 = 0 is a quadratic in C = C_ds5 + 2C_s:

2|C_neg|ω²C² - g_m4²C + 2|C_neg|g_m4² = 0

Its larger root puts the cell above ω_t = g_m4/C, where G_neg approaches -g_m4/2. The smaller root gives the right C_neg but only -0.16 mS of conductance. The MiM unit has C = 2 fF/um² · (w + 0.15 um)(l + 0.15 um) from the kit's model, and the Cs count is rounded to an even number for the anti-parallel halves. The leakage estimate is (5) with (6) and (7), with the cell off (Y_neg = 0) over the cell on. It does not include the bleeding of the Yneg current from the switches, which the architecture puts at about 2.5 dB more.

The test `tests/handcalc.test` reads the table below and recomputes every result from its inputs.

| Quantity | Symbol | Value | Unit |
| --- | --- | --- | --- |
| LO frequency | f_lo | 0.9 | GHz |
| switch transconductance at the crossing | gm1 | 10 | mS |
| M3 output conductance | gds3 | 1.45 | mS |
| tail capacitance | c_tail | 180 | fF |
| LO rise and fall fraction | alpha | 0.2 | |
| M4 current budget per side | i4 | 0.4 | mA |
| leaf_pfet current at Vsg = 1.0 V, Vsd = 0.8 V | i_unit4 | 34.5 | uA |
| leaf_pfet transconductance at that point | gm_unit4 | 0.298 | mS |
| M5 drain and M4 source capacitance | c_ds5 | 60 | fF |
| MiM unit side | mim_side | 8 | um |
| Rg segment length | rg_l | 13.5 | um |
| Cc units per side | cc_units | 4 | |
| G_neg for full cancellation, (9) | g_full | -3.225 | mS |
| C_neg target, -C_tail/2 | c_target | -90 | fF |
| M4 units per side | n4 | 12 | |
| M4 transconductance | gm4 | 3.576 | mS |
| C_ds5 + 2C_s for the target, larger root | c_degen | 2.024 | pF |
| C_s needed | cs_needed | 0.982 | pF |
| MiM unit capacitance | c_mim_unit | 132.8 | fF |
| Cs units, even | cs_units | 8 | |
| G_neg at the chosen sizes, (19) | g_neg | -1.650 | mS |
| C_neg at the chosen sizes, (19) | c_neg | -84.4 | fF |
| ω/ω_t at the chosen sizes | x | 3.456 | |
| leakage reduction, (5) to (7) | reduction | 3.34 | dB |
| Rg at tt, 27 C, kit model | rg | 99.4 | kOhm |
| Rg·Cc corner | f_rc | 3.01 | MHz |

M5 carries the same 0.4 mA as 32 units of 4/0.5 um at 12.5 uA each, which the same operating points put at a Vsg of about 1.15 V and a saturation voltage of about 0.2 V at tt. The M4 gate sees Cc through its 12 units of C_gs4, about 35 fF, so the coupling keeps about 94% of the tail swing.

## What the admittance bench measures

The `admittance` bench holds both tail pins at 0.3 V, with `vg4` at 0.1 V and the M5 gates biased from one `leaf_pfet_long` diode carrying 12.5 uA, and probes the cell at 0.9 GHz twice. First it drives the tails in antiphase and prints G_neg and C_neg, then it drives them in phase and prints G_cm and C_cm. It also prints the M4 current of each side (`i4a_ma`, `i4b_ma`).

The antiphase figures are not the element between the tails. They are the admittance that each tail sees under a balanced drive,

Y_dm = Y_float + Y_cm/2,

where Y_float is the element between the tails and Y_cm the admittance from one tail to the supplies with both tails moving together. Y_dm is the design quantity, because (6) puts 2Y_neg beside the core's own tail admittance and only the difference mode reaches the output. So Y_neg in (6), (9), (13) and (18) means Y_dm of the cell with its parasitics, and C_tail means the core's own tail capacitance. The in-phase figures (`g_cm_ms`, `c_cm_ff`) are the mean of the two tails' own admittances. They add to the capacitance that the tails' 2f_LO common-mode swing charges.

Two tests hold the bench's arithmetic. A stub cell with unequal known elements on each side gives 1.15 mS and 65 fF for Y_dm and 0.3 mS and 30 fF for Y_cm, which are the hand-calculated values, so a figure that reads one pin only or drops a factor of 2 fails. On the schematic cell at tt, a second deck drives one tail at a time and builds the two-port matrix. (Y11 - Y12 - Y21 + Y22)/4 and (Y11 + Y12 + Y21 + Y22)/2 from that deck agree with the bench's Y_dm and Y_cm within 1% (`tests/admittance.test`).

## Schematic probe against the plain model

The schematic run below, `signoff sim signoff/norma_mixer.toml admittance --schematic --corner C` for each corner, gave:

| Corner | M4 current (mA) | G_neg, Y_dm (mS) | C_neg, Y_dm (fF) | G_cm (mS) | C_cm (fF) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.384 | -1.207 | -26.4 | +0.160 | +102.2 |
| ss | 0.382 | -1.288 | -20.1 | +0.163 | +106.6 |
| ff | 0.387 | -1.075 | -30.1 | +0.159 | +97.2 |
| sf | 0.380 | -1.206 | -26.1 | +0.170 | +110.3 |
| fs | 0.388 | -1.200 | -26.0 | +0.151 | +93.7 |

At tt the element between the tails, Y_float = Y_dm - Y_cm/2, is -1.287 mS and -77.6 fF. The cell's grounded parasitics give back 51 fF of it in Y_dm.

Against the plain form at the chosen sizes (-1.65 mS, -84 fF) the schematic gives 27% less conductance and a third of the capacitance. This is the gap that the design review found (F2). The short pMOS has g_ds4 at about 13% of g_m4, and C_gs4, C_gd4 and the M4 drain junctions add positive capacitance at the tails, which the plain form leaves out. The second model form, described under "Sizing the cell with `yneg`", carries those terms and comes within 0.2% of this probe at every corner.

## Layout

`norma_yneg` is tiled by `layout/tile.tcl` from leaves drawn by `layout/leaf.tcl`, all sizes read from `design/sizes.tcl`. `make` writes it to `build/gds/norma_yneg.gds`. The cell is 69.8 x 64.65 um, 4,521 um² against a budget of 5,000 um².

M4 is one row, ABBA, with two shorted dummies at each end. Its drains leave upward to the tail rails and its sources downward to the source bars, so the tails never run beside a source bus. M5 is two rows, ABBA over BAAB, with dummies at each end, and a vdd bus separates the sa and sb buses. One n-tap ring to `vdd` holds all the pMOS rows. The two Cc blocks of 2 x 2 MiM units sit past the ends of the M4 row, with their top plates on the tails and their bottom plates on the gates. The gate resistors stand in p-ring slots under them. Cs, eight units in four columns, sits below the pMOS rows with its sa bar on metal3 and its sb bar on metal4, fed straight from the plates. The enable devices sit beside Cs, the nMOS inside a p-tap ring to `vss` and the pMOS in an n-ring of their own. All port labels are on metal in the top cell.

The sign-off extracts the cell with wire resistance (`parasitics = "rc"`), because the cell works at 0.9 GHz where a few tens of ohms in the source and gate paths move its admittance.

## Extracted admittance

The first layout put the MiM plates over the pMOS rows, and its extracted tail-to-source couplings of 24 to 27 fF turned C_neg positive (+34 fF at tt, capacitance only). The current layout keeps the MiM units off the rows and brings every tail coupling but the one in parallel with Cc under 4.2 fF. The remaining tail couplings in fF, from the extracted netlist of the run below:

| Net | ta | tb |
| --- | --- | --- |
| opposite gate, in parallel with Cc | 22.1 | 22.1 |
| own source | 4.1 | 4.1 |
| vdd | 3.4 | 3.3 |
| vss | 2.1 | 2.1 |
| other tail | 1.8 | 1.8 |
| own gate | 1.0 | 1.0 |
| opposite source | 0.6 | 0.1 |

The runs `signoff sim signoff/norma_mixer.toml admittance --corner C` on the extracted cell gave:

| Corner | M4 current (mA) | G_neg, Y_dm (mS) | C_neg, Y_dm (fF) | G_cm (mS) | C_cm (fF) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.381 | -1.146 | +7.4 | +0.372 | +190.3 |
| ss | 0.378 | -1.223 | +12.6 | +0.379 | +192.8 |
| ff | 0.384 | -1.021 | +4.2 | +0.366 | +187.1 |
| sf | 0.377 | -1.145 | +7.8 | +0.388 | +196.6 |
| fs | 0.385 | -1.139 | +7.5 | +0.357 | +183.4 |

At tt the element between the tails is -1.332 mS and -87.8 fF, more negative than in the schematic. The layout's grounded parasitics nearly double Y_cm (190 fF against 102 fF), and half of that cancels the whole floating negative capacitance in Y_dm.

At tt the schematic gives -1.207 mS and -26.4 fF for Y_dm. The extracted conductance is 5% less, but the extracted capacitance is positive, so as drawn the cell adds to the tail capacitance instead of cancelling it. Setting each net's extracted resistors to 1 mOhm in turn, in a copy of the tt run, splits the loss:

| Resistors shorted | M4 current (mA) | G_neg (mS) | C_neg (fF) |
| --- | --- | --- | --- |
| none | 0.381 | -1.146 | +7.35 |
| sa, sb | 0.381 | -1.173 | +4.98 |
| ga, gb | 0.381 | -1.140 | +2.97 |
| ta, tb | 0.381 | -1.152 | +6.21 |
| vdd | 0.384 | -1.151 | +6.89 |
| all | 0.384 | -1.177 | -1.29 |

About 8.6 fF is wire and contact resistance and about 25 fF is capacitance that the schematic does not have. Most of the resistance is inside the M4 unit. Magic puts the gate terminal at the middle of the 4 um finger, which gives about 640 ohm of poly per unit, and the single column of diffusion contacts gives about 53 ohm on source and drain. The gate node is the most sensitive one, because it reaches the opposite tail through Cc. Each fF from a gate to the other gate or to its own tail costs about 1.1 fF of C_neg, and each fF from a gate to a supply about 0.3 fF. These figures come from single-unit extractions and perturbed copies of the extracted netlist, run outside the sign-off.

The sizing command therefore sizes against the extracted cell and not the schematic. A multi-finger M4 unit with two contact columns would cut the unit resistance, and a larger Cs or g_m4 would make the parasitics a smaller share of C_neg. Both change the unit that `op` characterises, so they are left to the redraw.

## The Gilbert core

The core is the switch quad M1a/M2a on `ta` and M1b/M2b on `tb`, with cross-connected drains, the pseudo-differential transconductors M3a/M3b with grounded sources, and a `res_high_po` load from each IF output to `vdd`. M1a's gate has its own pin `lo1a`, so that the leak bench can put a tone in series with one switch gate. Every device is a repeated leaf unit, typed from `design/sizes.tcl` into `netlist/norma_core.spice`. The core is not drawn yet.

| Pin | Direction | Function |
| --- | --- | --- |
| `ifp`, `ifn` | output | IF outputs |
| `rfp`, `rfn` | input | M3a and M3b gates |
| `lop`, `lon` | input | LO, switch gates except M1a |
| `lo1a` | input | M1a gate |
| `ta`, `tb` | inout | tail nodes, to the Yneg cell |
| `vdd`, `vss` | supply | 1.6 to 2.0 V |

| Device | Leaf | Unit | Units |
| --- | --- | --- | --- |
| M1a, M2a, M1b, M2b | `leaf_nfet` | nfet_01v8, W = 2 um, L = 0.15 um | 16 each |
| M3a, M3b | `leaf_nfet` | nfet_01v8, W = 2 um, L = 0.15 um | 36 each, two rows |
| RLa, RLb | `leaf_rload` | res_high_po_1p41, l = 5.75 um | 6 in parallel each |

### Hand calculation

The hand calculation gave the first core, 12 switch units and 4 load segments a side on a constant-gm M3 current. The core decision (below) moved it to 16 switch units, 6 load segments and a fixed M3 current, and the figures of this section are those of the first core. The architecture gives the M3 pair 3.4 mA at tt, 27 C, 1.8 V with the Yneg share included, so each M3 carries 1.7 mA. The Yneg cell takes 0.4 mA a side at its first sizes, which leaves 1.3 mA for the two switches of a side, 0.65 mA each at the LO crossing. The tails sit near 0.3 V so that M5 keeps its headroom at the cold slow corner.

The deck `benches/leaf_nfet_density.sp`, one `leaf_nfet` unit (L = 0.15 um, W = 2 um) at Vds = 0.3 V with the tt models at 27 C, gives these current densities. `tests/op_crosscheck.test` runs it and compares the table.

| Vgs (V) | Id/W (uA/um) | gm/Id (1/V) | Vdsat (V) |
| --- | --- | --- | --- |
| 0.80 | 9.9 | 13.5 | 0.09 |
| 0.85 | 18 | 10.9 | 0.11 |
| 0.90 | 29 | 8.7 | 0.14 |
| 0.95 | 43 | 7.0 | 0.16 |

M3 is placed at about 24 uA/um, near Vgs = 0.88 V, where Vdsat is about 0.125 V and leaves 0.175 V of margin at a 0.3 V tail. A lower density would need a wider M3 and more tail capacitance. A higher one would eat the tail headroom. 1.7 mA at 24 uA/um is 71 um, which rounds to 36 units of 2 um, an even count for the common-centroid rows. gm/Id of about 9.8 gives g_m3 of about 16.7 mS. The same deck gives g_ds/g_m of 0.085 at 0.85 V and 0.098 at 0.9 V, so g_ds3 is about 1.5 mS.

Each switch carries 0.65 mA at the crossing. At 12 units (24 um) that is 27 uA/um, where Vdsat is about 0.12 V, so a pair steers fully once the differential LO passes about 0.2 V. The LO is 0.3 V peak on each pin, 0.6 V peak differential, so the pair is in transition for asin(0.2/0.6)·2/π, about 0.22 of the time. This matches the rise and fall fraction α = 0.2 of the first sizes. With the body effect at a 0.3 V source, the switch needs a Vgs near 0.9 V, so the LO common mode is about 1.2 V.

Each IF node takes one switch from each side, 1.3 mA at the crossing. A load of 400 ohm drops 0.52 V and puts the IF outputs near 1.28 V, which leaves the switches about 1 V of Vds. The load is four `res_high_po_1p41` segments of l = 5.75 um in parallel. From the kit's model a segment is about 279 ohm of heads plus 230 ohm per um of body at tt, 1.6 kOhm, so four make 400 ohm. The first estimate of the conversion gain is (2/π)·g_m3·R_L = 0.637 · 16.7 mS · 400 ohm = 4.25, or 12.6 dB, before the switch and tail losses.

The plan took the M3 gate bias from the constant-gm current of the bias block, whose resistor is the same `res_high_po` as the load, so that g_m3·R_L and the gain stay nearly constant over corners and temperature. That current rose 1.8 times from tt nominal to ff, 125 C, and the leakage null rose with about its square, so M3 now takes a fixed current that follows only the resistor's process corner (see "The core decision"). The gain then moves by at most 1.2 dB over temperature and supply at each corner.

### Bias stand-ins

Until `norma_bias` exists, `op` and every bench of the top take the bias from the stand-ins in `benches/standins.sp`, which all of them include, so every deck sees the same bias. None of them is part of a signed-off block. The unit counts that they scale by come from `netlist/bench_sizes.spice`, which the netlist writer types from the sizes with the cells.

| Stand-in | Gives | How |
| --- | --- | --- |
| M3 gate | `rfp`, `rfn` bias (`vb3`) | four diode-connected `leaf_nfet` units, each carrying 67.1 uA times 325 ohm over the corner's `res_high_po` sheet resistance |
| LO common mode | `lop`, `lon`, `lo1a` bias (`vlo`) | four diode-connected `leaf_nfet` units with their sources at 0.3 V, each carrying the current of one switch unit at the crossing |
| Yneg reference | `vbp` | 17.2 uA · T/300.15 K a unit into four `leaf_pfet_long` diodes |
| V_G4 | `vg4` | 0.1 V |

The architecture biases the M3 replica with its drain at the tail target. A behavioural servo of high gain that held a replica drain there left ngspice with operating points that were not converged (in one run the replica's internal drain current was 80 uA against 47 uA at its terminal), so the stand-in uses a diode-connected replica instead, whose current carries the difference that channel-length modulation makes: 67.1 uA a unit at its own Vds gives 1.71 mA a side in M3 at tt, 27 C, 1.8 V. Until the core decision that current was 0.87 times the current of a beta multiplier, the constant-gm current of the plan. The LO common-mode replica takes the current of a second M3 replica whose drain is held at 0.3 V, less the Yneg share, over the switch units. The Yneg share is read from M5 units behind a copy of the cell's enable switch, so with `yneg_en` low it is zero, as in the cell, and the switches' gate voltage follows the current they carry in both states of the enable. The first stand-in subtracted the Yneg share in both states. With the present reference at ff, 125 C, 2.0 V, that put the cell-off tail at 0.273 V and the cell-on tail at 0.320 V, 47 mV apart, and with the copy they are 17 mV apart. The review of the plan found that at the flicker-goal cell's null the first stand-in ran M3 in triode in the cell-off reference. `tests/standins.test` holds the two tails within 20 mV of each other there. The tails therefore stay near 0.3 V by construction of the stand-ins, and the headroom figures below say more about M3, M4 and M5 than about the tail itself. In `op` the M3 gates and the LO pins see the stand-ins through ideal voltage copies, so they are at AC ground. In the top they are biased through one `leaf_rbias` segment from each bias pin, and the benches AC-couple their sources.

Each replica is four units because the mismatch of one-unit replicas dominated the spread of the leakage reduction over mismatch samples (see "Design point"). A real bias block must give the same matching, so its replicas and its reference want at least the area of four units each.

The tables of `op`, `yneg` and the admittance below were made on the first core (12 switch units and 4 load segments a side, M3 on the constant-gm current) with the first reference of 12.5 uA a unit, which gave the present cell 0.384 mA a side at tt, 27 C, 1.8 V. The core decision changed the core after them, and its own figures are given in that section. The design point of the leakage null moved the reference to 17.2 uA (see "Design point"), where the cell carries 0.524 mA a side. The admittance and enable benches take the same reference.

### Operating point

`tclsh norma.tcl op` (five corners, -40, 27 and 125 C, 1.8 V) gave at tt:

| Figure | -40 C | 27 C | 125 C |
| --- | --- | --- | --- |
| M3 current, one side (mA) | 1.226 | 1.706 | 2.322 |
| switch current at the crossing (mA) | 0.466 | 0.661 | 0.901 |
| Yneg current, one side (mA) | 0.293 | 0.384 | 0.520 |
| core and Yneg supply at the crossing (mA) | 2.45 | 3.41 | 4.64 |
| M3 gate, stand-in (V) | 0.873 | 0.877 | 0.891 |
| LO common mode, stand-in (V) | 1.189 | 1.197 | 1.212 |
| tail at the crossing and at the peak (V) | 0.309, 0.484 | 0.302, 0.454 | 0.292, 0.408 |
| IF output at the crossing (V) | 1.436 | 1.271 | 1.040 |
| g_m3 (mS) | 15.54 | 16.52 | 16.56 |
| g_ds3 (mS) | 1.27 | 1.50 | 2.03 |
| g_m1 at the crossing (mS) | 6.03 | 6.38 | 6.41 |
| C_tail, differential mode, crossing and peak (fF) | 113.5, 184.9 | 115.7, 194.3 | 119.7, 211.7 |
| Yneg Y_dm in place at the crossing (mS, fF) | -1.200, -24.4 | -1.207, -26.4 | -1.195, -27.3 |
| M4 unit: g_m4, g_ds4, g_mb4 (mS) | 0.283, 0.036, 0.022 | 0.286, 0.037, 0.025 | 0.286, 0.038, 0.031 |
| M4 unit: C_gs4, C_gd4 (fF) | 2.93, 0.03 | 2.94, 0.03 | 3.00, 0.03 |
| M5 unit: g_ds5 (uS), C_ds5 (fF) | 1.09, 1.99 | 1.24, 1.99 | 1.48, 1.97 |
| M3 Vds - Vdsat, least (V) | 0.220 | 0.176 | 0.110 |
| M4 Vsd - Vdsat, least (V) | 0.552 | 0.458 | 0.331 |
| M5 Vsd - Vdsat, least (V) | 0.453 | 0.489 | 0.535 |

The hand calculation holds at 27 C. g_m3 is 16.5 mS against 16.7 mS, the switch current 0.66 mA against 0.65 mA, the LO common mode 1.20 V against about 1.2 V and the IF output 1.27 V against 1.28 V. The load is 401 ohm, from the IF drop over the load current. The constant-gm bias holds g_m3 within 7% from -40 to 125 C while the M3 current nearly doubles. Over the grid g_m3·R_L stays between 5.9 and 7.2 (fs, -40 C and ff, 125 C), a spread of 1.6 dB before the switches and the Yneg cell are counted. C_gd4 is small because the intrinsic gate-drain term of the short pMOS in saturation is negative and nearly cancels the overlap.

At the LO peak the on switch carries the whole side current and its Vgs rises, so the tail rises by 0.12 to 0.18 V. That is where M4 has the least Vsd. ngspice's `cgs`, `cgd`, `cdd` and `css` are the intrinsic charge terms alone, so `op` adds the overlap (`cgso`, `cgdo`) and the junction (`capbs`, `capbd`) to each terminal capacitance. At the crossing the tail capacitance from `.ac` is then M3's drain and both switch sources from `.op` within 2.1% (`tests/op_crosscheck.test`).

Over the grid of the same run the worst figures were:

| Figure | Worst | Where |
| --- | --- | --- |
| tail at the crossing, lowest | 0.282 V | ff, 125 C |
| tail at the crossing, highest | 0.310 V | sf, -40 C |
| tail at the peak, highest | 0.488 V | ss, -40 C |
| M3 Vds - Vdsat | 0.089 V | ff, 125 C, crossing |
| M1 Vds - Vdsat | 0.172 V | ff, 125 C, peak |
| M4 Vsd - Vdsat | 0.260 V | fs, 125 C, peak |
| M5 Vsd - Vdsat | 0.386 V | sf, -40 C, peak |

The largest supply current of the core and the Yneg cell on that grid is at ff, 125 C, 6.03 mA at the crossing and 6.48 mA at the peak, against the 6.8 mA that the architecture budgets for the M3 pair at 2.0 V.

### Headroom at the two vertices

The plan holds only if the headroom figures are true at ss, -40 C, 1.6 V and at ff, 125 C, 2.0 V. The runs `tclsh norma.tcl op -corners ss -temps -40 -vdd 1.6` and `tclsh norma.tcl op -corners ff -temps 125 -vdd 2.0` gave:

| Figure | ss, -40 C, 1.6 V | ff, 125 C, 2.0 V |
| --- | --- | --- |
| M3 current, one side (mA) | 1.036 | 3.045 |
| Yneg current, one side (mA) | 0.284 | 0.532 |
| core and Yneg supply, crossing and peak (mA) | 2.07, 2.40 | 6.09, 6.56 |
| tail at the crossing and at the peak (V) | 0.300, 0.478 | 0.293, 0.393 |
| M3 Vds - Vdsat, least (V) | 0.212 | 0.100 |
| M1 Vds - Vdsat, least (V) | 0.599 | 0.349 |
| M4 Vsd - Vdsat, least (V) | 0.594 | 0.280 |
| M5 Vsd and Vdsat at the peak (V) | 0.375, 0.160 | 1.063, 0.259 |
| M5 Vsd - Vdsat, least (V) | 0.215 | 0.804 |

Every device is saturated at both vertices and both LO states, so `op` reports that the headroom holds and no vertex goes on the pending list. M5 is the tight one at the cold slow vertex, with 0.21 V to spare, close to the 0.3 V that the architecture estimated for a 0.1 V gate bias of M4. The M3 pair at ff, 125 C, 2.0 V draws 6.09 mA at the crossing, inside the 6.8 mA budget, and the core with the Yneg cell 6.56 mA at the peak.

### Speed of `op`

`op` runs one ngspice process a corner and steps the temperatures and LO states inside it. Each corner's models are included file by file, as the sign-off's run decks do. `tclsh benches/op_benchmark.tcl` runs `op` over the five corners and three temperatures, then the same figures with one ngspice process a corner, temperature and LO state (30 processes), each loading `.lib sky130.lib.spice CORNER`, and then the same 30 processes with the models included file by file. All three use the same 8 workers. On this machine (8 cores) it printed:

| Run | Wall time (s) | Ratio |
| --- | --- | --- |
| `op`, one process a corner | 0.8 | 1 |
| one process a condition, `.lib` | 22.2 | 26.5 |
| one process a condition, models included | 2.2 | 2.7 |

The figures at tt agree exactly between the runs, and those of the included models at every corner. The ratio of 26.5 meets the aim of 20, but most of it is the `.lib` load, because ngspice reads the include files of every section of `sky130.lib.spice` for one `.lib` line (an strace of a small deck showed each model file opened 19 times). With the same model load, one process a corner is 2.7 times faster than one a condition. An earlier run of the benchmark, made while our tests ran beside it, gave a ratio of 17.4, so the figure depends on a quiet machine. A corner's deck alone takes 0.7 to 0.95 s, of which 0.2 s is the model load. Most of the rest is circuit setup. Taking the two load resistors out of the ss deck saved 0.23 s and taking the two gate resistors of the Yneg cell out saved 0.17 s, because each instance of the kit's resistor subcircuits builds models of its own.

## Sizing the cell with `yneg`

`tclsh norma.tcl yneg -goal im3 -flo 0.9e9` takes the `op` figures at one condition (tt, 27 C, 1.8 V unless `-corner`, `-temp` and `-vdd` say otherwise) and computes the Y_neg target. With `-goal im3` the target is (18) at the LO peak, where the on switch carries the whole side current. With `-goal flicker` it is (9) at the LO crossing, with the rise and fall fraction `-alpha` (0.2 by default, as the hand calculation of the core found). C_neg is -C_tail/2 in both, with C_tail the core's own tail capacitance under a balanced drive. The target is then inverted through the two model forms below, and the command prints the M4, Cs and M5 unit counts and the Yneg current beside those of the present cell, without redrawing it. `op` is run again first when `build/op/op.csv` is missing, older than the sizes or without the condition, and the extracted cell is extracted again by `signoff extract` when it is older than the layout.

(18) comes from setting (15) to zero. With D = g_m1 + g_ds3 + 2G_neg and C_neg = -C_tail/2, (16) and (17) give M3 a drain swing of -g_m3/D times its gate swing and M1 a gate swing of g_m3/D and a drain swing (1 - g_m1 R_L) times that, so the condition is g_m1·P3(-g_m3/D) + (D - g_m1)·(g_m3/D)³·P1(1 - g_m1 R_L) = 0, where P(x) = k30 + k21·x + k12·x² + k03·x³ of each device's Taylor terms from `op`. The root is searched in the partial-cancellation range 0 < D ≤ g_m1. At tt it is D = 6.25 mS, so G_neg = -1.97 mS against -2.34 mS for complete flicker cancellation at α = 0.2.

### The two model forms

The plain form is the derived (19) with g_m4 and the M5 figures from `op`. The nodal form solves the small-signal circuit of the whole cell, both halves, and returns Y_dm and Y_cm as the admittance bench defines them. Its parts:

| Part | From |
| --- | --- |
| M4 | the admittance matrix of one unit over gate, drain and source at its bias, times the unit count |
| M5 | g_ds5 + jωC_ds5 of one unit, times the count that carries the current |
| Cs, Cc | the MiM unit's capacitance at the corner, times the counts |
| Rg | the segment's resistance and the kit's capacitance at its gate end (0.24 fF) |
| wiring | lumped from the extracted netlist, see below |

`op` measures the M4 matrix at 0.9 GHz from the terminals of a copy of the unit biased at M4's own voltages, in an `.ac` run of its own. The lumped figures g_m4, g_ds4, g_mb4, C_gs4 and C_gd4 are not enough, because the short pMOS's charge model is far from reciprocal. At tt the unit's drain current responds to its gate through -1.46 fF, while the gate responds to the drain through only -0.04 fF, and the gate also sees 1.3 fF to the bulk. Built from the lumped figures, the nodal form gave -44.6 fF for the schematic cell at tt against a probe of -26.4 fF. With the measured matrix it gives -26.4 fF. The terminal measurement also takes in the kit's source and drain resistance, which the `.op` figures leave out.

### Wiring from the extracted cell

Each signal net's resistor network is solved between its terminal groups, each group in turn at 1 V and the others at 0, all of them in one ngspice `.op` run with KLU that holds a copy of a network for each driven group: the hub (the tail pin, the Cc plates of a gate, the Cs plates of a source) and the M4 terminals, and on a tail also the Cc plates, which sit 2.5 ohm from the pin with no direct path to the M4 drains. The conductances between the groups are the lumped resistors, and each wiring capacitance is split over the groups by the potentials of its piece. The supply wiring above the M5 sources, 69.6 ohm per unit, lowers the cell's current by g_m5·R/(1 + (g_m5 + g_mb5)·R), 0.73% at tt, and the M4 unit's figures follow its current. Supplies, `vg4`, `vbp`, the M5 gates and the enable nets are AC ground. Magic names either diffusion of a device the drain, so half of the M4 units in the extracted netlist have their drain on the source net. The lumping takes the diffusion on a tail as the drain.

`yneg -goal im3` on the tt extraction printed this wiring:

| Net | R to the M4 terminals (ohm) | C to supplies (fF) | C to other signal nets (fF) |
| --- | --- | --- | --- |
| ta, tb | 15.0, 13.5 | 5.5, 5.4 | 29.6, 29.1 |
| ga, gb | 73.1, 74.8 | 13.4, 13.3 | 29.6, 29.3 |
| sa, sb | 7.4, 7.3 | 111.1, 99.6 | 75.9, 75.3 |

The 111 fF from each source node to the supplies is mostly the MiM bottom plates of Cs and their metal over the substrate. It adds to C_ds5 + 2C_s in (19) and pulls C_neg toward zero.

### Inversion

The inversion starts from the plain form with g_ds5 = 0 in closed form, x = G_neg/(ωC_neg), C_ds5 + 2C_s = -2C_neg(1 + x²) and g_m4 = ωC/x. A damped Newton iteration on the M4 count and C_s then meets the target with the plain form and g_ds5, and a second one, started from the first, meets it with the nodal form. Each step is halved until the error falls, and a run stops with an error after 50 steps. Both converged in 2 and 5 steps at tt. A target with a part at or above zero, a solution with C_s at or below zero, and a g_m4/I at or above the M4 unit's weak-inversion ceiling each stop with "no physical solution" and exit 1. The ceiling is the largest g_m/I_D of a unit whose source-gate voltage `op` sweeps from 0.05 to 1.0 V at M4's drain and source voltages, 24.9/V at tt, 27 C, against 8.9/V at the Yneg bias.

By default each M4 unit keeps the current that `op` gave it, so the current follows the count. `-current` holds the Yneg current of a side instead. The unit's g_m then follows its current density by g_m/I = ceiling·2/(1 + sqrt(1 + 4·IC)), calibrated at `op`'s own point, and the conductances of the unit's matrix scale with it. Against a DC sweep of one unit at the M4 bias, in `tests/yneg.test`, the ratio of g_m to its value at `op`'s density came within 1.5% at half and 1.7% at a quarter of that density, and 6.1% high at twice it, where the interpolation leaves out the kit model's mobility and velocity loss. The last case is kept as a listed miss, skipped in CI under the constraint `knownMiss`. The counts are rounded to even numbers, taking the pair of even neighbouring M4 and Cs counts whose nodal form, with the supply wiring, is nearest the target. The summary gives the rounded cell's current as its M5 units times the M5 unit current, and its share of one side's M3 current at the LO crossing for both goals, since the cell's current is set at the crossing and the unit figures come from that row.

### Sizes at tt

`tclsh norma.tcl yneg -goal im3 -flo 0.9e9` and `tclsh norma.tcl yneg -goal flicker -flo 0.9e9` on the tt extraction printed:

| | present | im3, plain form | im3, nodal form | flicker, plain form | flicker, nodal form |
| --- | --- | --- | --- | --- | --- |
| target G_neg, C_neg | | -1.970 mS, -97.1 fF | | -2.343 mS, -57.9 fF | |
| M4 units a side | 12 | 14.9 | 32.8 | 16.7 | 34.1 |
| Cs units | 8 | 9.8 | 7.1 | 22.4 | 11.0 |
| M5 units a side | 32 | 39.6 | 87.5 | 44.6 | 91.0 |
| Yneg current a side (mA) | 0.384 | 0.476 | 1.051 | 0.535 | 1.094 |
| rounded to even counts (M4, Cs, M5) | | | 34, 8, 90 | | 36, 12, 96 |
| nodal form at the rounded counts | -1.147 mS, +7.2 fF | | -2.099 mS, -90.9 fF | | -2.461 mS, -53.2 fF |

The wiring of the present layout is held fixed in these figures. With it, the cell needs 1.08 mA a side for the IM3 target, 57% of the M3 current at the peak and 63% of it at the LO crossing, where the summary now takes the share (the same command at a2b3692), far past the 0.25 to 0.5 mA that the current budget gives the cell. The plain form, which knows nothing of the wiring and the extra device terms, would ask for 0.48 mA. The same command with `-extracted none` sizes against the schematic cell and asks for 26 M4 units, 10 Cs units and 0.84 mA. Most of the difference is the 111 fF on each source node and the 13 fF on each gate. So the counts here are the starting point of the redraw, which must cut those parasitics before the current can come down, and `yneg` is run again on the redrawn cell.

### Model against probe

The admittance bench's post step, `benches/admittance_model.tcl`, runs `op` at the run's corner, temperature and supply, lumps the wiring of the netlist that the run simulated, and evaluates both forms at the present sizes. It prints `g_neg_error_pct` and `c_neg_error_pct`, the distance of the nodal form from the probe over the probe's magnitude, and the same for Y_cm. `signoff sim signoff/norma_mixer.toml admittance --corner tt,ss,ff,sf,fs` on the extracted cell gave:

| Corner | G_dm probe, model (mS) | error | C_dm probe, model (fF) | error | G_cm probe, model (mS) | C_cm probe, model (fF) | plain form (mS, fF) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | -1.1458, -1.1473 | 0.12% | 7.35, 7.20 | 2.1% | 0.372, 0.296 | 190.3, 201.6 | -1.592, -78.0 |
| ss | -1.2230, -1.2243 | 0.11% | 12.59, 12.45 | 1.1% | 0.379, 0.308 | 192.8, 203.9 | -1.605, -68.3 |
| ff | -1.0208, -1.0223 | 0.14% | 4.23, 4.06 | 3.9% | 0.366, 0.286 | 187.1, 198.6 | -1.547, -86.3 |
| sf | -1.1448, -1.1462 | 0.11% | 7.75, 7.60 | 1.9% | 0.388, 0.314 | 196.6, 207.9 | -1.595, -78.0 |
| fs | -1.1392, -1.1407 | 0.13% | 7.52, 7.37 | 2.0% | 0.357, 0.279 | 183.4, 194.7 | -1.580, -77.0 |

Both admittance rows hold at all five corners, and the sign-off no longer lists them as open. With `--schematic` the same runs gave errors of 0.005 to 0.024% in G_dm and 0.02 to 0.13% in C_dm, with C_dm from -20.1 fF (ss) to -30.1 fF (ff).

The percentage is unforgiving while C_dm sits near zero. At ff the probe's C_dm is 4.23 fF, so 0.85 fF of model error is 20%. The lumping came to its present form in steps, each step measured with the tt and ff admittance runs:

| Lumping | C_dm error, tt | C_dm error, ff |
| --- | --- | --- |
| one resistor per net, with the drain-named M4 diffusions alone | 72% | |
| one resistor per net, every M4 unit | 13.1% | 22.5% |
| a node of its own for the Cc plates of each tail | 9.4% | 16.6% |
| the M5 source wiring and the Rg end capacitance | 2.1% | 3.9% |

A study on perturbed copies of the tt and ff run decks, outside the sign-off, split the 1 fF that the second row missed: 0.46 fF came from the M5 source wiring, which lowers the bench's current by 0.9% against `op`, 0.29 fF from the tail lumping, 0.1 fF from Rg's substrate capacitance, and less than 0.1 fF from the rest.

Y_cm is printed, not judged. Its conductance is 20% low in the model on the extracted cell and 38% low on the schematic, because the model holds the M5 gates at AC ground. In the bench they hang on the reference diode through the enable switches and move with the common mode. In the study above, a SPICE copy of the tt cell with its wiring lumped as the model lumps it gave 0.295 mS and 201.8 fF with the M5 gates held at AC ground, the model's own figures, and its Y_dm did not move. What the M5 gates see in the mixer depends on the bias block, so the model leaves it out until that block exists.

## Sign-off times

These are the times of `bash .ci/run` on two fresh clones of the commit that brought `yneg` (714b97f), on this machine, from the sign-off's own report. The 2-core run was made under `taskset -c 0,1`, as CI may have 2 cores. The row of our tests was timed apart, with `time tclsh tests/all.tcl` in the work tree (8 cores) and in the 2-core clone. Each admittance run now ends with the model step, which runs `op` at its condition and lumps the extracted netlist's wiring, 2.3 s on one core at tt in that commit, of which 1.7 s went to solving the supply net's 10,908 resistors in Tcl. Since 9053eff all the networks are solved by ngspice instead (see "Wiring from the extracted cell"). The model step on the tt extraction, run three times on one otherwise idle core as signoff runs it, took 1.4 to 2.0 s with the Tcl solver (4b19aef) and 0.67 s with ngspice (9053eff), with the same printed figures. The planted C_neg fault runs our equation tests in a patched copy.

| Stage | 8 cores (s) | 2 cores (s) |
| --- | --- | --- |
| DRC of norma_yneg, KLayout deck and Magic full rules | 4 | 5 |
| LVS of norma_yneg | 1 | 1 |
| extraction of norma_yneg with resistance | 4 | 4 |
| spec rows, 5 admittance runs with their model step and 20 enable runs | 12 | 35 |
| planted faults | 0 | 0 |
| whole sign-off, wall | 13 | 36 |
| our tests, `tclsh tests/all.tcl` | 12.4 | 12.6 |
| whole `.ci/run`, wall | 25 | 49 |

One admittance run of the extracted cell, `ngspice -b run.sp` in the tt run folder on one core, takes 3.2 s including the model load. Our tests include the tt model files one by one, as the sign-off's run decks do, so each deck of a test loads its models in about 0.2 s.

### With the leak bench

The leak bench adds 61 runs to the sign-off: the 20 vertices of `leakage_reduction`, the nominal tt point that the stretch row reads, and the 40 mismatch samples of `leakage_reduction_mc`. `bash .ci/run` on fresh clones of 8a44542, one under `taskset -c 0,1` and one under `taskset -c 2-7`, with the first seven minutes of the 2-core run beside the 6-core one, gave:

| Stage | 6 cores (s) | 2 cores (s) |
| --- | --- | --- |
| DRC, LVS and extraction of norma_yneg | 47 | 14 |
| spec rows, 61 leak runs with their post step, 5 admittance and 20 enable runs | 419 | 1150 |
| planted faults | 0 | 1 |
| our tests | 26 | 27 |
| whole `.ci/run`, wall | 446 | 1179 |

Against the 35 s that the spec rows took on 2 cores before, the leak bench adds about 1,115 s on 2 cores, 37 core-seconds a run, or 18.6 of the 60 minutes that CI may take. A run is two transients of 250 and 300 ns at a 20 ps step on the schematic top. The architecture's estimate for the `"c"` top was 95 single-core minutes for the leak rows and the Monte Carlo, and the schematic top takes 37.

### With the gain and iip3 benches

`bash .ci/run` on a fresh clone of 79155e4 under `taskset -c 0,1`, with an empty HOME and the null grid running on the other six cores, took 1994 s. The spec stage took 1889 s against 1150 s with the leak bench alone, so the 20 iip3 runs (a 700 ns transient at 20 ps) and 20 gain runs (150 ns) of the two rows add about 740 s on 2 cores, about 74 core-seconds for each pair. Installing, building and our tests took about 100 s, in which the one-tone floor test and the hand-figure gain test run three decks of the top. The whole run stays 27 minutes inside the 60 that CI may take.

### With the cold fast Monte Carlo row

`leakage_reduction_mc_cold_fast` adds 40 leak runs at ff, -40 C, 1.6 V. These clones ran on a machine that takes 52 s for one leak run on an idle core and 58 s inside a 2-core sign-off, against the 37 s of the runs above, so the earlier 2-core totals do not carry over. Each clone ran `bash .ci/run` with an empty HOME on 2 cores of its own:

| Clone | Cores | Beside it | Spec stage (s) | Whole `.ci/run` (s) |
| --- | --- | --- | --- | --- |
| d6a0ddb, without the row | 0, 1 | the clone of b49f567 | 2905 | 3028 |
| 2651bea, with the row, SIGNOFF FAIL for want of its schematic item's pending row | 0, 1 | nothing | 3932 | 4067 |
| b49f567, with the row | 2, 3 | the clone of d6a0ddb | 4117 | 4248 |

The row costs about 1,030 s on 2 cores, 51 core-seconds a run. On this machine the whole run takes 68 to 71 minutes on 2 cores, over the 60 that CI may take and the 50 of the budget. A lever from the architecture's list must therefore come before any further run is added. The pending list carries this as `norma:budget:ci-2-cores`.

## Enable

The `yneg_enable` bench runs two operating points, with `en` high and with `en` low, and prints the current that the cell draws from its own supply source. The reference diode of the M5 bias has a separate source, so it is not counted. The project row `yneg_off_current` holds the off current under 1 uA at the four supply and temperature vertices of every corner. With the stand-ins' reference of 17.2 uA a unit, a schematic run at tt, 27 C, 1.8 V (`signoff sim signoff/norma_mixer.toml yneg_enable --schematic --corner tt --at temp=27 --at vdd=1.8` at d6a0ddb) gave 1.053 mA on and 0.17 nA off, and at ff, 125 C, 2.0 V (`--corner ff --at temp=125 --at vdd=2.0`) 1.455 mA on and 4.2 nA off. The on current is that of both halves of the cell.

## The schematic top

`norma_mixer` is typed by the netlist writer into `netlist/norma_mixer.spice`. It holds `norma_core`, `norma_yneg` on the tails, and one `leaf_rbias` segment from a bias pin to each RF and LO gate, so the benches AC-couple their sources as the pin table of the architecture says. Until `norma_bias` exists the bias nodes are pins, and every bench drives them from the stand-ins. `pd` and the trim pins come with the bias block. The sign-off holds this schematic to the rows of `norma_mixer` while it has no layout, as the item `ROW/schematic` of each row.

| Pin | Direction | Function |
| --- | --- | --- |
| `vdd`, `vss` | supply | 1.6 to 2.0 V |
| `rfp`, `rfn` | input | RF, M3 gates, biased from `vb3` |
| `lop`, `lon` | input | LO, switch gates, biased from `vlo` |
| `lo1a` | input | gate of M1a alone, biased from `vlo` |
| `ifp`, `ifn` | output | IF |
| `yneg_en` | input | Yneg enable, active high |
| `vb3` | bias | M3 gate bias, until `norma_bias` |
| `vlo` | bias | LO common mode, until `norma_bias` |
| `vbp`, `vg4` | bias | M5 reference and M4 gate bias, until `norma_bias` |

## The leak bench

`benches/leak.sp` puts a 1 mV tone at 5 MHz in series with `lo1a`, so it stands in for the flicker of one switch gate, and drives the LO as a differential sine of 0.3 V peak on each pin through 10 pF. The RF inputs see 50 ohm through 10 pF, and each IF output 100 fF. The deck runs two transients, each from its own operating point: `yneg_en` low, then `alterparam`, `reset` and `yneg_en` high. Each window is the last 200 ns of its run, one 5 MHz period and 180 LO periods, after a settle of 50 ns with the cell off and 100 ns with it on. The post step `benches/leak_post.tcl` takes the 5 MHz bin of the differential IF output of each window from the linearized samples, with its phase referred to t = 0 of the run, so the two states compare in phase whatever their settle. It prints:

| Figure | Meaning |
| --- | --- |
| `leak_off_db`, `leak_on_db` | 5 MHz output over the tone, cell off and on |
| `reduction_db` | `leak_off_db` - `leak_on_db`, the figure of the leakage rows |
| `on_projected` | the cell-on output projected on the cell-off phase, as a fraction of the cell-off output; it changes sign at the null |
| `i_m4_on_ma`, `i_m4_off_ma` | M4 current of one side over the LO period before each window |
| `v_tail_on_v`, `v_tail_off_v` | mean tail voltage over each window |

The deck also runs ngspice's `fourier` on each window, a second computation in its log, and `tests/leak.test` compares the bin with it on a deck of known sines. A cell-off output more than 40 dB under the tone fails, because it means the tone never reached the switch. Each state has starting values for its operating point (`.nodeset`), since without them Newton's first steps overflowed a bias resistor's model in two of 40 mismatch samples, and ngspice reported an error before gmin stepping found the point. Integration is Gear, with KLU.

### Settle and step

The settle and the step were chosen from runs of the deck with the cell-on reference at 22.5 uA a unit and one-unit replicas, each state run for 500 ns at one maximum step, and the bin taken over windows that start at several settles in the same run. The most sensitive condition found is ss, -40 C, 1.6 V, where that reference puts the cell past its null:

| Maximum step | tt, 27 C, 1.8 V | ss, -40 C, 1.6 V | ff, 125 C, 2.0 V |
| --- | --- | --- | --- |
| 5 ps | | 7.31 dB | |
| 10 ps | 14.12 dB | 7.33 dB | |
| 20 ps | 14.12 dB | 7.40 dB | 3.74 dB |
| 40 ps | 14.11 dB | 7.59 dB | 3.73 dB |
| 80 ps | | 8.11 dB | 3.72 dB |

These are reductions with 200 ns of settle in each state. 20 ps is within 0.09 dB of 5 ps at the cold slow vertex and within 0.01 dB elsewhere, so the bench uses 20 ps, 55 points an LO period. At that step and ss, -40 C, 1.6 V, the cell-on settle moved the reduction from 7.53 dB at 25 ns to 7.43 dB at 100 ns and 7.39 dB at 300 ns, while the cell-off settle moved it by less than 0.005 dB from 25 to 300 ns. At tt every settle from 50 to 300 ns agreed within 0.02 dB. So the cell-off state settles 50 ns and the cell-on state 100 ns, 0.04 dB from a 300 ns settle, which the M4 gates need because they recover through Rg and Cc after the LO starts.

## The leakage null

`yneg -goal flicker` sizes the cell from (9) and then searches the null of the cell on the schematic top with the leak bench (`-null-cell present` takes the drawn cell). The search varies the stand-in's Yneg reference so that the cell carries a chosen current, and it reads the sign of `on_projected`. The first round runs a geometric grid of one current a worker (`NORMA_JOBS`, and at least four) from a third of the start to 0.95 of a cap, 0.75 of the M3 current unless `-null-cap` says otherwise, because switches starved by the cell give a second zero. A first grid over the whole table with the cap at the M3 current itself found that second zero at ss, -40 C, 2.0 V between 0.66 and 0.95 of the M3 current, with the null at 0.32 of it. The search must find exactly one sign change, or it fails with every figure it saw. Each further round splits the bracket into equal parts, and the null is the straight-line zero in the last bracket. One more pair of runs gives the reduction at the start and at the null, and the printed currents are the measured M4 currents of those runs. The start is the current of (9). Where the cell cannot reach (9) below the cap, the start is the cell's current at the stand-ins' reference.

At tt, 27 C, 1.8 V, `tclsh norma.tcl yneg -goal flicker -extracted none` sized the cell from (9) with α = 0.2 to 20 M4, 54 M5 and 16 Cs units, and `tclsh norma.tcl yneg -goal flicker -extracted none -null grid -null-cell present` searched the present cell (its tt row):

| Cell (M4, M5, Cs units) | Start | Start (mA a side) | Reduction there | Null (mA a side) | Share of the M3 current | Reduction at the null | Null over start |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sized from (9) (20, 54, 16) | current of (9) | 0.850 | 9.2 dB | 0.645 | 37.7% | 48.1 dB | 0.76 |
| present (12, 32, 8) | the stand-ins' reference | 0.524 | 9.1 dB | 0.898 | 52.5% | 50.0 dB | 1.71 |

(9) asks for -2.253 mS. The sized cell meets it at 0.850 mA, past its null by 1.32 times, close to the independent check's 1.49 times for its (28, 74, 16) cell. The present cell does not reach -2.253 mS below the cap (the nodal form gives it -2.10 mS at the M3 current itself), so its search started from its current at the reference. At its null the nodal form gives the present cell -1.72 mS, so (9) with α = 0.2 asks 1.31 times the G_dm that cancels the leakage in this core. The sized cell's search printed the projected output falling from 0.567 at 0.286 mA through 0.042 at 0.619 mA and -0.046 at 0.673 mA to -0.957 at 1.155 mA, one sign change over the range. The present cell's null of 0.898 mA is within 2% of the independent check's 0.916 mA in its own core.

### The null table

`tclsh norma.tcl yneg -goal flicker -extracted none -null grid -null-cell present` (at 740fc61, with the first grid from a third to three times the start and the cap at 0.75 of the M3 current) found the present cell's null at 17 of the 25 points. At the other eight the null lay above its cap. Seven of them were searched again one by one at 7d912ed with `-null-cap 0.95` and the same op figures (`-csv` of the grid's `op.csv`), where the first grid reaches 0.95 of the cap. At ff, 125 C, neither search found a null: the projected output was still 0.28 at 2.70 mA (1.6 V) and 0.07 at 2.76 mA (2.0 V), 0.90 of the M3 current. The table gives the null in mA a side and, in brackets, its share of the M3 current of a side at the LO crossing (`*`: from the single searches).

| Corner | -40 C, 1.6 V | -40 C, 2.0 V | 27 C, 1.8 V | 125 C, 1.6 V | 125 C, 2.0 V |
| --- | --- | --- | --- | --- | --- |
| tt | 0.491 (40%) | 0.484 (39%) | 0.898 (52%) | 1.607 (70%) * | 1.612 (69%) * |
| ss | 0.331 (32%) | 0.326 (31%) | 0.580 (40%) | 1.048 (55%) | 1.036 (54%) |
| ff | 0.952 (63%) | 0.943 (61%) | 1.698 (78%) * | none under 2.70 (90%) | none under 2.76 (90%) |
| sf | 0.513 (41%) | 0.508 (40%) | 0.939 (53%) | 1.632 (69%) * | 1.663 (70%) * |
| fs | 0.475 (40%) | 0.468 (39%) | 0.872 (52%) | 1.590 (70%) * | 1.579 (68%) |

Every null found is deep, 47.7 to 55.7 dB. The null rises 3.3 times from -40 to 125 C at tt, as the independent check found, stands at 0.65 times tt at ss and 1.9 times at ff, and moves by less than 2% from 1.6 to 2.0 V.

### The temperature law

`tclsh benches/null_law.tcl` sets beside each null the present cell's G_dm at its null current (nodal form on the schematic, from the grid's `op` figures) and the G_neg that (9) asks with α = 0.2 and with the switch pair's own steering fraction (`yneg::steering_alpha`). At tt, as ratios to 27 C, 1.8 V:

| tt | Null current | G_dm at the null | (9), α = 0.2 | α of the pair | (9), that α |
| --- | --- | --- | --- | --- | --- |
| -40 C, 1.6 V | 0.55 | 0.87 | 0.89 | 0.161 | 0.71 |
| 27 C, 1.8 V | 1 (0.898 mA) | 1 (-1.718 mS) | 1 (-2.253 mS) | 0.212 | 1 (-2.368 mS) |
| 125 C, 1.6 V | 1.79 | 1.07 | 1.13 | 0.295 | 1.50 |

The G_dm that cancels the leakage moves only from 0.87 to 1.07 of its tt value over temperature, and over all 23 nulls from -1.33 to -1.90 mS, while the current moves five times. (9) with a fixed α follows that G_dm law within 6% at tt, 7% at sf and 11% at ss. The pair's own α grows from 0.16 to 0.30 with temperature, as the review suspected, but (9) with it swings from 0.71 to 1.50, twice the simulated law, so α is not what sets the null, and `yneg` keeps a fixed α (`-alpha steering` stays for this study). At ff, against its scale at tt, (9) with α = 0.2 asks 21 to 26% more than the null needs.

What sets the current law is the cell's own G_dm against its current. At fixed sizes it rises only as about the 0.4th power of the current (-1.207 mS at 0.384 mA and -1.718 mS at 0.898 mA at tt, 27 C), because the M4 units leave moderate inversion, and at a fixed current it falls with temperature as the mobility falls, which is why the cell's G_dm under the PTAT reference was flat. So 7% more G_dm at 125 C takes 1.79 times the current, and 13% less at -40 C takes 0.55 times. (9) is off by a nearly constant factor of 1.31 in G at tt, so the equation's error is a scale, which the null search measures.

This is what the table means for the design:

- **Bias law.** No blend of PTAT (1.71 times from -40 to 125 C) and constant-gm current follows a current law of 3.3 times over temperature and 1.9 times from tt to ff with one trim code, and the hot vertices miss the 4 dB row at the design point for that reason. The G_dm law (1.23 times at tt) is one a blend can follow, so the cell should be the one whose G_dm grows in proportion to its current: more M4 units at a lower current density, which is the direction of the sized cell (20 M4 units at 0.645 mA for its null at tt).
- **Current budget.** The present cell's null takes 31 to 41% of the M3 current cold, 40 to 54% at 27 C and 54 to 78% hot or fast, and at ff, 125 C more than 90%. At 0.58 of the null it would need about 0.93 mA a side at tt, 125 C and 0.98 mA at ff, 27 C, against the 0.25 to 0.5 mA that the budget gives the cell, and at ff, 125 C, 2.0 V, where the M3 pair draws 6.1 mA, the cell cannot reach its null at all.
- **Headroom.** The cell's current leaves the switches. At a 70 to 78% share each switch carries 11 to 15% of the M3 current at the crossing, where the switch pair's gain falls, and near 76% of the M3 current at ss, -40 C, 2.0 V the starved switches gave the second zero that caps the search. The tails stay near 0.3 V in both states of the enable by construction of the stand-ins, so M3's headroom is not what limits the cell here, but M4's Vsd margin falls as its current rises.

## Design point

The cell does not sit on its null. On a deep null each mismatch sample's reduction is set by the residual that mismatch leaves, so its spread in dB is wide, and the row over 40 samples judges the mean minus three sigma. The reference was therefore chosen by that statistic. Each row of the table is a run of `signoff sim signoff/norma_mixer.toml leak --schematic --corner tt --samples 40 --at temp=27 --at vdd=1.8` in a copy of the tree with the stand-ins' reference changed, and the statistic is taken from the 40 samples' reductions, with the sample sigma as the sign-off takes it. The fraction is the nominal run's M4 current over the null of 0.898 mA.

| Reference (uA a unit) | M4 current, nominal (mA) | Fraction of the null | Nominal reduction (dB) | Mean (dB) | Sigma (dB) | Mean - 3 sigma (dB) |
| --- | --- | --- | --- | --- | --- | --- |
| 12.5 | 0.383 | 0.43 | 6.01 | 6.02 | 0.90 | 3.31 |
| 14.8 | 0.452 | 0.50 | 7.40 | 7.44 | 1.23 | 3.76 |
| 16.3 | 0.497 | 0.55 | 8.41 | 8.48 | 1.51 | 3.96 |
| 17.2 | 0.524 | 0.58 | 9.07 | 9.16 | 1.71 | 4.02 |
| 18.1 | 0.551 | 0.61 | 9.77 | 9.89 | 1.96 | 4.00 |
| 19.3 | 0.587 | 0.65 | 10.78 | 10.98 | 2.40 | 3.78 |
| 22.2 | 0.674 | 0.75 | 13.74 | 14.77 | 6.18 | -3.77 |

The statistic has a flat top from 0.55 to 0.61 of the null, so the stand-ins' reference is 17.2 uA a unit, 0.58 of the null, and the sign-off's own 40-sample figure on the schematic is 4.02 dB, which meets the 4 dB row by 0.02 dB. At 0.75 of the null one sample reached 47 dB, its own null, and the sigma of 6.2 dB that such samples bring sinks the statistic. The review's estimate of 12.1 ± 1.7 dB at 0.75 of the null assumed a residual of 5% sigma. The simulated samples spread more, because mismatch moves the null itself: the projected output at 0.58 of the null runs from 0.18 to 0.48 over the samples.

The first runs had one-unit replicas in the stand-ins. At 0.65 of the null they gave a sigma of 4.61 dB and a statistic of -1.49 dB, against 2.40 and 3.78 dB with four-unit replicas, and at 0.75 of the null a sigma of 7.2 dB. The mismatch of the bias replicas shifts the M3 current and the LO common mode of each sample, and with them the null. That is why the stand-ins' replicas are four units, and why `norma_bias` must match at least as well.

Over the 25 points the design point gives these reductions on the schematic top (dB). The vertices are the sign-off's rows (`signoff run signoff/norma_mixer.toml` at a72371d), and the nominal points of ss, ff, sf and fs are runs of `signoff sim signoff/norma_mixer.toml leak --schematic --corner CORNER --samples 0 --at temp=27 --at vdd=1.8` on the same tree.

| Corner | -40 C, 1.6 V | -40 C, 2.0 V | 27 C, 1.8 V | 125 C, 1.6 V | 125 C, 2.0 V |
| --- | --- | --- | --- | --- | --- |
| tt | 15.8 | 18.5 | 9.1 | 3.4 | 5.6 |
| ss | 17.1 | 14.0 | 20.9 | 8.2 | 10.4 |
| ff | 6.9 | 7.5 | 4.5 | -1.3 | 2.7 |
| sf | 14.1 | 16.2 | 8.5 | 2.9 | 5.4 |
| fs | 17.5 | 20.9 | 9.5 | 3.8 | 5.8 |

The cell carries 0.38 to 0.41 mA a side at -40 C and 0.69 to 0.73 mA at 125 C, about 1.8 times more, a little above the 1.71 times of the PTAT reference. The null rises faster (see "The null table"), so the cold vertices sit near their nulls, ss, -40 C already past it, and the hot ones far short. Five hot vertices miss the 4 dB row, worst ff, 125 C, 1.6 V at -1.3 dB, where the cell-on output is larger than the cell-off one (projected output 1.16). That row stays pending with these figures until the core change that flattens the null law.

At the design point the nominal reduction at tt, 27 C, 1.8 V is 9.07 dB, under the stretch figure of 10 dB, so no project row holds that point to 10 dB yet. The half-width M4 copy (`tests/faults/m4_half_width.patch`, applied to a copy with its netlists written again) gives 6.26 dB there on the schematic. It passes every row that the design meets, so it stays a listed miss with that figure.

On the new core (see "The core decision") the same reference of 17.2 uA a unit gives the cell 0.524 mA a side at tt, 27 C, 1.8 V, 0.58 of its null of 0.906 mA there, and a nominal reduction of 9.55 dB. The sign-off's 40-sample statistic at a89ca8d is 6.11 dB. The fraction table above was not run again on the new core.

## The gain bench

`benches/gain.sp` drives the RF pins with one tone at 0.92 GHz and -40 dBm, referred to 50 ohm, so a differential peak of 3.16 mV, half on each pin with opposite signs through 10 pF from ideal sources. The LO is the leak bench's differential sine, and the IF outputs see 100 fF each, so the gain is into high impedance. The window is 50 ns, one period of the 20 MHz IF, 46 RF periods and 45 LO periods, after a settle of 100 ns, at a fixed step of 20 ps with Gear and KLU. The post step `benches/gain_post.tcl` takes the 20 MHz bin of the differential IF output and the 0.92 GHz bin of the differential source over the same window and prints `conversion_gain_db` and `p_in_dbm`. The deck prints the M4 current before the window and the mean tail voltage, as the leak bench does. The bins come from `lib/dft.tcl`, which the leak, gain and iip3 post steps share, and every frequency asked for must lie on the grid of its window.

`benches/gain_sensitivity.tcl` ran the deck at tt, 27 C, 1.8 V and at ss, -40 C, 1.6 V with the cell on and off (at c186624's parent, 200 ns settle in the deck). The gain moved by 0.001 dB from 100 to 200 ns of settle at tt, 0.007 dB at ss with the cell on, and not at all with the cell off, and 10 ps moved it by 0.007 dB. So the settle is 100 ns and the step 20 ps, 14 s a run on one core against 21 s with 200 ns.

`tests/gain.test` runs the deck at tt with the cell off and an operating point first, which prints g_m of one M3 side and R_L of one side from a copy of a load segment across the same drop. The bin equals `fourier`'s first harmonic of the same window within 1% (10.25 mV both), and the simulated gain sits under the hand figure (2/π)·g_m3·R_L: 16.44 mS and 401 ohm give 12.45 dB against 10.23 dB simulated. The 2.2 dB that the hand figure leaves out are the tail capacitance, which takes part of the RF current at 0.92 GHz, and the finite LO swing, under which both switches of a pair conduct near the crossing. The test requires the simulation within 0.5 dB over and 3 dB under the hand figure, so a factor of 2 or a swapped IF and input fails.

## The iip3 bench

`benches/iip3.sp` drives two tones at 0.92 and 0.925 GHz, -30 dBm each (10 mV differential peak), in the same way, with the cell on. The IF tones are at 20 and 25 MHz and the third-order products at 15 MHz (2f1 - f2) and 30 MHz (2f2 - f1), all on the 2.5 MHz grid of the 400 ns window, which follows a settle of 300 ns. The post step `benches/iip3_post.tcl` takes the four IF bins and the two input bins, and each side's IIP3 is its tone's input power plus half the distance in dB from its IF fundamental to the product beside it (the low product with the 20 MHz tone, the high one with the 25 MHz tone). It prints both sides, their IM3 in dBc, the gain and `iip3_dbm`, the worse side, which the `iip3` row judges.

| Figure | Meaning |
| --- | --- |
| `p_in_dbm` | power of the 0.92 GHz tone from the source's own bin, 50 ohm |
| `gain_db` | 20 MHz output over the 0.92 GHz input, both differential |
| `im3_low_dbc`, `im3_high_dbc` | 15 MHz product over the 20 MHz tone, 30 MHz product over the 25 MHz tone |
| `iip3_low_dbm`, `iip3_high_dbm` | IIP3 of each side |
| `iip3_dbm` | the lower of the two |
| `i_m4_ma`, `v_tail_v` | M4 current of a side before the window, mean tail voltage over it |

### Settle, step and level

`tclsh benches/iip3_sensitivity.tcl CORNER TEMP VDD {5p 10p 20p 40p} {50n 100n 200n 300n} {-40 -30 -20}` ran the deck with the cell on at tt, 27 C, 1.8 V and at ss, -40 C, 1.6 V, with a settle of 200 ns where the sweep held it (at a8fd697, one core a run, other runs beside it). IIP3 of the low and high side in dBm:

| Maximum step | tt, 27 C, 1.8 V | ss, -40 C, 1.6 V | Time of a run (s) |
| --- | --- | --- | --- |
| 5 ps | 4.00, 3.87 | 0.38, 0.53 | 149 to 160 |
| 10 ps | 4.00, 3.87 | 0.36, 0.50 | 92 to 102 |
| 20 ps | 3.99, 3.86 | 0.27, 0.42 | 47 to 51 |
| 40 ps | 3.89, 3.78 | 0.15, 0.29 | 24 to 26 |

20 ps is within 0.01 dB of 5 ps at tt and reads 0.11 dB low at the cold slow vertex, where the row's margin is smallest. The error is toward failure, so the step of the CI budget is qualified on this bench (F25) and kept. The settle mattered more at ss, -40 C, 1.6 V: 50, 100, 200 and 300 ns gave 0.78, 0.30, 0.27 and 0.36 dBm on the worse side, and 400 ns windows of the 300 ns runs that start at 250, 275 and 300 ns agreed within 0.03 dB of IM3. At tt every settle agreed within 0.09 dB. The M4 gates recover through Rg and Cc after the LO starts, and in the cold slow corner that takes longer, so the bench settles 300 ns, 53 s a run against 47 s.

The products rose 30.2 and 30.0 dB from -30 to -20 dBm a tone at tt, and 28.7 and 31.3 dB from -40 to -30 dBm at ss, so -30 dBm lies in the cubic region. At -20 dBm the ss vertex compresses (35.4 dB per 10 dB), and at -40 dBm the two sides disagree by 2.4 dB at tt and 3.0 dB at ss, because the products approach the floor. The bench stays at -30 dBm.

### The floor

A one-tone run (the second tone at zero, `tone2 = 0`) leaves in the 15 and 30 MHz bins what the simulator and the DFT put there. At tt those bins sat 37.2 and 41.6 dB under the two-tone products, and at ss, -40 C, 1.6 V 35.3 and 37.5 dB, so the floor moves the IM3 figure by at most about 0.15 dB. `tests/iip3.test` runs both decks at tt and requires 30 dB, and it checks that the input power read back from the source is -30 dBm within 0.05 dB.

### Power sweep

`tclsh norma.tcl bench iip3` runs the sign-off's vertices through `signoff sim` and then the deck on the schematic top at seven tone powers from -50 to -20 dBm, and plots output power of the fundamental and of the larger product against input power with lines of slope 1 and 3 through the -30 dBm point, as Fig. 15 of the design paper does. The plot of the new core at tt, 27 C, 1.8 V (`tclsh norma.tcl bench iip3 -corners tt -schematic 1`, run on the tree of the commit that adds the plot) is `doc/iip3_sweep_tt.png`. The product rose 10.1, 13.1, 14.4, 14.9, 15.0 and 15.1 dB per 5 dB step from -50 to -20 dBm, so below -40 dBm it meets the floor, and the IIP3 read at each level was 6.6 to 7.0 dBm from -40 to -20 dBm. On the first core (at e677192, 200 ns settle) the same sweep gave 3.3 to 3.9 dBm.

## The IM3 study

`benches/im3_study.tcl` runs the iip3 deck at -30 dBm a tone with the cell replaced or joined by a study element, `benches/im3_study_yneg_ideal.sp`, which no block includes. The element is a linear Y_neg between the tails: a controlled current source for G and a negative capacitor made from a copy of the tail difference across a positive capacitor, whose current is fed back reversed. Its values are Y_dm as the admittance bench reads it, a tail's current over the difference of the tails, so each tail sees twice that under a balanced drive, as (6) has it. A plain negative capacitor of more than 0.65 of the target stopped every transient within a few picoseconds, so the element's capacitor rolls off at 10 GHz, which takes 0.8% off C and adds -0.047 mS to G at 0.9 GHz. An AC probe of the element at the target of (18) at tt (G_dm = -1.8876 mS, C_dm = -93.83 fF) read -1.935 mS and -93.1 fF. Its gain step checks the convention: from G = 0 to the target, the gain rose 4.38 dB, and (13) with `op`'s figures gives 4.32 dB when each tail sees 2·Y_dm and 1.90 dB when it sees Y_dm. All runs below were made at e677192 (settle 200 ns), with `NORMA_JOBS=2`.

With the cell off and the element alone at tt, 27 C, 1.8 V there is no IM3 null. IIP3 (worse side) against G as a fraction of the target of (18), at C = -93.1 fF:

| G / target | 0 | 0.5 | 0.9 | 1.0 | 1.1 | 1.25 | 1.5 | 1.65 | 1.75 | 2.0 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gain (dB) | 10.38 | 12.20 | 13.99 | 14.50 | 15.05 | 15.94 | 17.68 | 18.92 | 19.86 | 22.86 |
| IIP3 (dBm) | 5.54 | 4.89 | 4.39 | 4.30 | 4.25 | 4.34 | 5.67 | 7.46 | 3.86 | -5.74 |

(18) is derived at the operating point where the switches carry the M3 current less the cell's. With the element in that state (the cell's bias current, 0.525 mA a side, drawn from each tail by DC sources, and the cell itself off), the null appears where (18) puts it:

| G / target | 0 | 0.75 | 0.9 | 1.0 | 1.05 | 1.075 | 1.1 | 1.125 | 1.2 | 1.25 | 1.5 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gain (dB) | 10.89 | 13.94 | 14.71 | 15.27 | 15.56 | 15.71 | 15.86 | 16.01 | 16.49 | 16.83 | 18.75 |
| IM3, worse side (dBc) | -73.1 | -74.7 | -77.4 | -81.8 | -86.6 | -90.8 | -91.3 | -87.0 | -77.4 | -73.3 | -59.4 |
| IIP3 (dBm) | 6.51 | 7.36 | 8.70 | 10.89 | 13.29 | 15.37 | 15.64 | 13.48 | 8.67 | 6.61 | -0.33 |

At G = 1.1 times the target, C of 0.75 of it gave 16.0 dBm (C of 0, 0.5, 1.0 and 1.25 gave 7.6, 11.4, 15.6 and 11.7 dBm). So (15) to (18) predict an IM3 null in this core within about 10% in G and 25% in C, 18 to 21 dB deep, but it is narrow: 5% of G costs 2 to 4 dB of IIP3, and at twice the target the tails latched.

The real cell, swept by its reference (measured M4 current a side):

| tt, 27 C, 1.8 V | off | 0.097 | 0.193 | 0.288 | 0.383 | 0.478 | 0.525 | 0.572 | 0.758 | 0.942 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| gain (dB) | 10.22 | 11.14 | 11.93 | 12.55 | 13.05 | 13.48 | 13.68 | 13.87 | 14.54 | 15.18 |
| IIP3 (dBm) | 5.69 | 3.62 | 3.02 | 3.06 | 3.30 | 3.65 | 3.87 | 4.12 | 6.28 | 7.46 |

| ss, -40 C, 1.6 V | off | 0.090 | 0.181 | 0.272 | 0.362 | 0.450 | 0.537 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| gain (dB) | 10.49 | 11.57 | 12.59 | 13.41 | 14.14 | 14.84 | 15.57 |
| IIP3 (dBm) | 6.99 | 2.84 | 1.66 | 1.24 | 0.60 | -1.05 | -4.05 |

To split the cell's own nonlinearity from the larger tail swing, each cell run was repeated with the element in the cell's DC state, its C_dm the cell's own from an AC probe at that current and its G_dm moved until the gain matched within 0.1 dB (0.006 dB at worst). The cell's own IM3 is the difference of the two runs' IM3 phasors.

| Condition | Cell current (mA) | IIP3, cell (dBm) | IIP3, linear element of equal gain (dBm) | Cell's own IM3 / linear path (dBc) |
| --- | --- | --- | --- | --- |
| tt, 27 C, 1.8 V | 0.097 | 3.62 | 5.65 | -75.8 / -71.3 |
| | 0.288 | 3.06 | 5.83 | -72.6 / -71.7 |
| | 0.478 | 3.65 | 6.69 | -73.0 / -73.5 |
| | 0.758 | 6.28 | 12.08 | -71.6 / -84.2 |
| ss, -40 C, 1.6 V | 0.090 | 2.84 | 6.93 | -69.8 / -74.3 |
| | 0.272 | 1.24 | 8.95 | -63.6 / -79.5 |
| | 0.450 | -1.05 | 1.14 | -55.4 / -62.4 |

At tt the larger tail swing does not cost IIP3: a linear element of the same gain beats the cell-off core by 1.0 dB at 0.48 mA and by 6.4 dB at 0.76 mA. The whole loss from off to on comes from the cell's own nonlinearity, which near the design point is as large as the linear path's IM3 and nearly in phase with it. At the cold slow vertex the cell's own IM3 dominates, 16 dB over the linear path at 0.27 mA. Only near the cell's null there (0.45 mA) does the tail swing cost as well, 5.9 dB for the linear element alone. So in this core the IM3 of the cell-on mixer is the cell's own, and a cell that is more linear per unit of G_dm, not a different target, is what would reach the null that (18) predicts.

## The core decision

The first core (12 switch units and 4 load segments a side, M3 on the stand-ins' constant-gm current) gave these figures with the cell at its design point, from `signoff sim signoff/norma_mixer.toml iip3|gain --schematic --corner CORNER`, with and without `--at temp=27 --at vdd=1.8`, at 0798d63 to c186624 (iip3 settle 200 ns at tt, 300 ns elsewhere):

| IIP3 (dBm), gain (dB) | -40 C, 1.6 V | -40 C, 2.0 V | 27 C, 1.8 V | 125 C, 1.6 V | 125 C, 2.0 V |
| --- | --- | --- | --- | --- | --- |
| tt | 3.36, 13.47 | 4.08, 13.68 | 3.86, 13.69 | 0.76, 12.82 | 2.58, 13.22 |
| ss | 0.26, 14.34 | 0.80, 14.57 | 3.32, 14.58 | 1.76, 14.09 | 2.89, 14.36 |
| ff | 4.60, 12.52 | 5.18, 12.77 | 3.98, 12.63 | -2.73, 10.39 | 1.81, 11.46 |
| sf | 3.58, 13.54 | 4.38, 13.76 | 3.82, 13.75 | 0.40, 12.87 | 2.47, 13.28 |
| fs | 3.22, 13.36 | 3.87, 13.57 | 4.02, 13.60 | 1.03, 12.72 | 2.66, 13.12 |

The worst IIP3 vertex is not ss, -40 C, 1.6 V, as the review expected (F24), but ff, 125 C, 1.6 V, the same vertex where the leakage row was worst (-1.3 dB). There the constant-gm bias puts about 3 mA through each side's load, so at 1.6 V the IF node sits near 0.67 V with the cell on and 0.51 V with it off, and the switches enter triode. The same squeeze spoils the cell-off reference of the leak bench.

Every attempt below was run on the schematic top with the decks as the sign-off builds them (`leak::deck`), at the design point of the leak bench unless it says otherwise. Nulls come from `yneg -goal flicker -null-cell present`.

| Attempt | What changed | Null ff, 125 C, 2.0 V over tt | IIP3 ss, -40 C, 1.6 V (dBm) | IIP3 ff, 125 C, 1.6 V (dBm) | Leakage ff, 125 C, 1.6 V (dB) | Gain ff, 125 C, 1.6 V (dB) |
| --- | --- | --- | --- | --- | --- | --- |
| first core | | over 3.07 | 0.27 | -2.73 | -1.3 | 10.39 |
| 1. M3 drain margin | tail target 0.4 V | over 3.18 | 0.32 | | -3.62 | |
| 2. M3 source degeneration | 6 or 9 high_po segments a side (33 to 50 ohm), tail 0.35 to 0.4 V | 3.25 to 3.28 | 4.57 to 5.91 | -0.32 to 0.19 | -2.69 to -1.64 | 3.43 to 5.37 |
| 3. M3 overdrive | 24 M3 units, tail 0.35 V | over 3.32 | 2.59 | -1.87 | | 8.13 |
| 4. cell density and Cs | 24 M4, 22 M5, 16 Cs; or 12 M4, 16 Cs | 3.28 | -2.76 to 0.02 | | -1.66 | 11.04 at 2.0 V |
| 5. switch width | 8, 16, 20 or 24 units | over 3.08 (16) | -2.06 to 0.75 | | -0.80 (16) | 12.22 at 2.0 V (16) |
| 6. LO swing | 0.4 or 0.5 V peak a pin | 4.07 (0.5 V) | -0.91 to -0.29 | | | |
| 7. loads | 16 switch units with 5, 6, 7 or 8 load segments | | 1.09 to 1.55 | 3.10 to 5.58 | 2.51 to 3.33 | 6.42 to 10.08 |
| 8. M3 bias law | 16 switch units, 6 load segments, M3 on a PTAT or a fixed current | | 4.57 to 5.02 | 6.23 to 8.02 | 5.07 to 8.68 | 8.32 to 8.80 |

Attempts 1 to 3 (M3 side) and 4 to 6 (cell, switch and LO side) were run in copies of a8fd697 with the iip3 settle at 200 ns, and 7 and 8 in copies of c186624. None of the first six flattens the null law. The null follows about the 2.2th power of the constant-gm current at both ends (2.17 from tt to ff, 125 C, 2.0 V and 2.14 to ss, -40 C, 1.6 V for the degenerated core), so its share of the M3 current grows with the M3 current itself. Raising the tail lowered g_ds3 at ff hot by 27% and moved the null by 3%, so M3's drain margin is not the cause that the review suspected (F23). A blend x·constant-gm + (1 - x)·PTAT would need x of 2.8 at the cold end and over 4.2 at the hot end, so no blend of the two follows it. Degeneration gave about 4 dB of IIP3 everywhere and cost 4.5 dB of gain, a less dense cell lost IIP3 at the cold slow vertex, and a larger LO swing made the law steeper.

The two changes that worked attack the cause. Fewer ohms of load keep the switches out of triode at the hot low-supply vertex, and a fixed M3 current stops the null from following the M3 current's rise. With 16 switch units and 6 load segments, M3 on a PTAT current and on a fixed one gave (IIP3 dBm, gain dB, leakage reduction dB):

| Condition | 6 segments, constant-gm | PTAT M3 current | fixed M3 current | fixed, following the resistor corner |
| --- | --- | --- | --- | --- |
| tt, 27 C, 1.8 V | 7.01, 10.14, 9.54 | 7.01, 10.14, 9.54 | 7.01, 10.14, 9.54 | 7.01, 10.14, 9.54 |
| tt, 125 C, 1.6 V | 5.36, 9.82, 5.79 | 5.19, 9.81, 5.47 | 7.07, 9.67, 10.21 | |
| ss, -40 C, 1.6 V | 1.29, 10.46, 18.96 | 4.57, 10.96, 19.45 | 4.90, 11.60, 9.15 | 5.02, 11.28, 12.69 |
| ff, 125 C, 1.6 V | 4.47, 8.72, 3.08 | 6.23, 8.80, 5.07 | 8.02, 8.32, 8.68 | 6.99, 8.63, 6.35 |
| ff, 125 C, 2.0 V | 5.58, 9.10, 3.47 | 7.01, 9.05, 5.47 | 8.99, 8.53, 9.40 | 7.78, 8.86, 6.83 |
| ff, -40 C, 2.0 V | | 7.89, 8.50, 13.26 | 7.66, 9.35, 7.61 | 7.07, 9.82, 5.71 |

With a fixed M3 current the projected output of the leak bench stays between 0.31 and 0.42 over these vertices under the PTAT reference of the cell, so the cell's PTAT current follows the null. The bias block cannot make a current fixed over process, so the stand-in's M3 current is a voltage over a `res_high_po` resistor with its temperature coefficient cancelled, which follows that resistor's sheet resistance over the corners (325 ohm nominal, 370 at ss, 277 at ff, so 0.88 and 1.17 times the nominal current). That is the last column, and it is what the core now uses:

- 16 switch units a side (from 12),
- 6 load segments a side (from 4), R_L 2/3 of before,
- M3 on a fixed current, `i3` of 67.1 uA a replica unit at its own Vds, set so that M3 carries 1.71 mA a side at tt, 27 C, 1.8 V, and scaled by the corner's `res_high_po` sheet resistance,
- the cell (12, 32, 8 units) and its PTAT reference of 17.2 uA a unit unchanged.

The sign-off on the new core (`signoff run signoff/norma_mixer.toml` at a89ca8d, 8 cores) holds every row of the schematic top with margin. The 20 vertices give (IIP3 dBm, gain dB, leakage reduction dB):

| Corner | -40 C, 1.6 V | -40 C, 2.0 V | 125 C, 1.6 V | 125 C, 2.0 V |
| --- | --- | --- | --- | --- |
| tt | 5.87, 10.53, 8.35 | 6.45, 10.72, 9.09 | 7.07, 9.67, 10.22 | 8.11, 9.88, 11.23 |
| ss | 5.02, 11.28, 12.70 | 5.62, 11.47, 14.29 | 6.22, 10.52, 17.45 | 7.06, 10.74, 20.83 |
| ff | 6.57, 9.60, 5.30 | 7.07, 9.82, 5.71 | 6.97, 8.63, 6.35 | 7.75, 8.86, 6.83 |
| sf | 5.82, 10.62, 7.81 | 6.41, 10.81, 8.50 | 7.18, 9.76, 9.74 | 8.29, 9.97, 10.68 |
| fs | 5.93, 10.42, 8.81 | 6.49, 10.60, 9.60 | 6.80, 9.54, 10.58 | 7.74, 9.76, 11.67 |

At tt, 27 C, 1.8 V the leakage reduction is 9.55 dB (the stretch row), and the runs of the attempts gave 7.01 dBm and 10.14 dB there. The least IIP3 is 5.02 dBm at ss, -40 C, 1.6 V, the least leakage reduction 5.30 dB at ff, -40 C, 1.6 V, and the least gain 8.63 dB at ff, 125 C, 1.6 V. Over the supply and temperature vertices the gain moves by at most 1.19 dB at any corner (ff). The 40 mismatch samples of `leakage_reduction_mc` give 6.11 dB for the mean minus three sigma at tt, 27 C, 1.8 V, against 4.02 dB on the first core. The cold fast vertices are now the ones nearest the leakage row, because there the fixed M3 current is largest against the cell's PTAT current.

The Cs-at-a-quarter copy (`tests/faults/cs_quarter.patch`, netlists written again) gives 4.68 dB of leakage reduction and 8.52 dBm of IIP3 at tt, 27 C, 1.8 V, against 9.55 dB and 7.01 dBm, and the half-width M4 copy 6.71 dB. Both pass every row that the design meets at tt, so both stay listed misses with these figures. With a quarter of Cs the gain fell from 10.14 to 8.84 dB, so the cell's G_dm fell, and IIP3 rose, as the IM3 study's finding that the cell's own nonlinearity sets the IM3 would have it.

`tclsh norma.tcl yneg -goal flicker -extracted none -null grid -null-cell present` on the new core (at a89ca8d's sizes, six workers) found the present cell's null at 20 of the 25 points. At the five ff points it lay just above the cap of 0.75 of the M3 current, where the projected output was still 0.015 to 0.111, so the table gives the cap and that figure. The search was not run again with a higher cap. Nulls in mA a side, with their share of the M3 current:

| Corner | -40 C, 1.6 V | -40 C, 2.0 V | 27 C, 1.8 V | 125 C, 1.6 V | 125 C, 2.0 V |
| --- | --- | --- | --- | --- | --- |
| tt | 0.782 (49%) | 0.778 (48%) | 0.906 (53%) | 1.083 (60%) | 1.070 (58%) |
| ss | 0.548 (38%) | 0.544 (37%) | 0.653 (42%) | 0.808 (50%) | 0.797 (49%) |
| ff | over 1.314 (p 0.062) | over 1.337 (p 0.015) | over 1.409 (p 0.050) | over 1.482 (p 0.111) | over 1.503 (p 0.061) |
| sf | 0.808 (49%) | 0.826 (49%) | 0.947 (54%) | 1.108 (60%) | 1.102 (59%) |
| fs | 0.753 (48%) | 0.743 (47%) | 0.877 (52%) | 1.068 (60%) | 1.051 (59%) |

Every null found is 48.7 to 52.0 dB deep. From -40 to 125 C at tt the null now rises 1.39 times, against 3.3 times on the first core and 1.71 times for the PTAT reference, and ss sits at 0.72 times tt and ff at a little over 1.55 times. The cell's PTAT current therefore runs from 0.50 of its null at tt, -40 C to 0.65 at tt, 125 C, and from 0.70 at ss, -40 C, 1.6 V to under 0.30 at ff, -40 C, 1.6 V (about 0.39 mA against a null over 1.314 mA). A blend of PTAT with a little of a current that falls with temperature would centre the temperature law, and the 3-bit trim has to span the process spread of at least 2.16 times from ss to ff at 27 C, more than the 1.29 times of the plan's trim. With the design point as it is, the nominal leakage row holds at every vertex (least 5.30 dB at ff, -40 C, 1.6 V), but the 40-sample row fails there. `leakage_reduction_mc_cold_fast` gives 3.80 dB for the mean minus three sigma (mean 5.19 dB, sigma 0.46 dB, samples 4.43 to 6.72 dB) against the 4 dB limit (`signoff sim signoff/norma_mixer.toml leak --schematic --corner ff --at temp=-40 --at vdd=1.6 --samples 40` at d6a0ddb), so the trim span is needed for that row.

For the bias block this means a zero-temperature-coefficient current for M3, a PTAT current over a CTAT one (V_BE over R) taken from the PTAT core that the block already has, and a PTAT current for the cell. The beta multiplier of the plan is no longer needed for M3.

## Benches still to build

Two benches of the plan get rules here from the second review of the plan, before they are written.

The `startup` bench must fail when a loop stays in its zero-current state. It is a project row whose limit is the steady bias current of an independent run, started from a forced operating point, within a stated tolerance. It runs `pd` released during the supply ramp, `pd` held low through a fast and a slow supply ramp, and a `pd` pulse at steady supply, at ss, -40 C, 1.6 V and at ff, 125 C, 2.0 V.

The `stability` bench must hold for every trim code and not only for the code the other benches use. It kicks the two tails differentially and requires the kick to decay for all eight trim codes at the four supply and temperature vertices of all five corners, with the LO stopped at its bias and at each extreme of its swing. Several points share one ngspice process to stay inside the CI budget.

# lanrefbias

lanrefbias is a bandgap voltage and PTAT current reference for an application processor on SKY130 (sky130A). It supplies about 1.2 V to the chip's LDOs and four PTAT bias currents of 10 µA at 27 °C to its PLL charge pumps and thermal sensors, from a 1.62 to 1.98 V supply over -40 to 125 °C. Its headline figure is a VREF noise density of at most 300 nV/√Hz at 10 kHz.

The voltage comes from a three-PMOS bandgap core (emitter ratio 8, 10 µA a branch) whose error amplifier is a low-noise symmetrical cascode OTA with a deep weak-inversion pfet_01v8_lvt input pair. A separate amplifier-forced ΔVBE/R reference biases the OTA and drives the bias outputs through pfet_01v8_lvt mirrors. Each self-biased loop has its own start-up circuit. Every block is a SPICE subcircuit under `spice/`, built from the PDK's devices only.

The datasheet, with the pin table, operating conditions, electrical characteristics, typical curves and application notes, is [doc/datasheet.rst](doc/datasheet.rst).

```
             +-------------+  pg   +-------------+
             | startup_ref |<----->|  ptat_ref   |----> iout0..iout3 (10 uA, PTAT)
             +-------------+       +--+-------+--+
                                      |       |
                               iota 5 uA      isu 1 uA
                                      v       v
             +-------------+  vg   +-----+   +--------------+
  vref <-----|  bgr_core   |<------| ota |   | startup_core |
             |             |--vb-->| inp |   |              |
             |             |--va-->| inn |   |              |
             +-------------+       +-----+   +------+-------+
                    ^ va                            |  senses vg
                    +-- 1 uA while the core is off -+
```

## Blocks

| Block | Ports | Function |
|---|---|---|
| `bgr_core` | vdd vss vg va vb vref | M1 to M3 (pfet_01v8, 4 × W 40 L 10 each), Q1 (1 unit) on va, R1 (10 units) over Q2 (8 units) at vb, R2 (88 units) over Q3 (1 unit) at vref, drain resistors RD1 and RD2 (each the resistance of R2) from M1 to va and from M2 to vb, about 53 pF Cc from vdd to vg (lvt gate capacitors under MIM) |
| `ota` | vdd vss inp inn out ibias | PMOS-input symmetrical cascode OTA, about 35 µA a side with 25 µA of it bled off below the pair, out rising with inp, biased from 5 µA into ibias |
| `ptat_ref` | vdd vss en pg na iota isu iout0 iout1 iout2 iout3 | amplifier-forced ΔVBE/R cell (R3 50 units), 5 µA into iota, 1 µA into isu, 10 µA into each iout; with en low pg goes to vdd and iota to vss |
| `startup_ref` | vdd vss en pg | pulls pg down through a bounded current while a replica of ptat_ref's mirror unit carries less than about 0.1 to 0.4 µA |
| `startup_core` | vdd vss en isu na vg va vb vref | steers the 1 µA of isu into va while a replica of an M1 finger shows the core off, then into vss; two equal clamps lift va and vb to a threshold under na when en's rise drags them below it; with en low vg goes to vdd and vref to vss |
| `lanrefbias` | vdd vss en vref iout0 iout1 iout2 iout3 | top level, wires only; en high runs the reference |

Resistors of R1 and R2 are res_high_po units of W 5.73 µm (about 537 Ω at tt and 27 °C), so R2/R1 is a count ratio. R2 was set at typical for the least box temperature coefficient and is never changed per corner. Because Q1 and Q3 are single units at the same current and the OTA holds va equal to vb, the drain resistors place the drains of M1 and M2 at vref's level, so all three mirror devices see the same VSD and move alike with the supply. They are narrow units (W 1.41 µm) to keep their capacitance off the loop.

## Results

The figures below come from one run of `signoff run signoff/lanrefbias.toml` on 2026-12-25 with the circuits, benches and layouts of commit 0972d81, with `bgr_core` and `ota` simulated from the netlists that Magic extracts from their drawn layouts (capacitance only) and `ptat_ref`, `startup_ref` and `startup_core` still schematics. signoff marks the whole reference's rows "on the schematic" because those three blocks are not drawn. Every row is judged with en high. Corners: tt is 1.8 V and 27 °C, ss is 1.62 V and -40 °C with resistors and capacitors high, ff is 1.98 V and 125 °C with them low. The figures before this revision's power-down devices, cascoded bias outputs and start-up circuit are in the git history of this file.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| VREF (V) | 1.14 to 1.26 at tt, 1.10 to 1.30 | 1.2236 | 1.2208 | 1.2207 |
| each bias output held at 1.2 V (µA) | 8.5 to 11.5 at tt, 5.5 to 18 | 9.891 | 6.895 | 14.635 |
| temperature coefficient, box, -40 to 125 °C (ppm/°C) | ≤ 50 (stretch 30) | 18.2 | 20.9 | 19.2 |
| PSRR, worst from 1 Hz to 10 kHz (dB) | ≥ 45 | 67.8 | 59.1 | 67.5 |
| PSRR at 125 °C and 1.62 V (dB) | ≥ 45 | | 59.0 | 61.8 |
| noise at 10 kHz (nV/√Hz) | ≤ 300 at tt (stretch 200) | 283.9 | | |
| VREF sigma, 30 mismatch samples at 27 °C and at 125 °C (mV) | ≤ 16 | 3.71, 3.80 | | |
| bias output sigma/mean, 30 mismatch samples at 27 °C (%) | ≤ 3 | 2.17 to 2.38 | | |
| bias output change over 1.62 to 1.98 V (%) | ≤ 3 | 0.94 | 1.60 | 0.43 |
| bias output change held from 0.4 to 1.3 V against 1.2 V (%) | ≤ 3 | 0.095 | 0.21 | 0.056 |
| VREF error 20 µs after a 10 µs ramp (%) | ≤ 1 | 6.2e-6 | 1.1e-5 | 5.4e-6 |
| bias output error 20 µs after the ramp (%) | ≤ 1 | 4.4e-6 | 8.2e-7 | 2.7e-5 |
| VREF and bias outputs 200 µs after a 1 ms ramp, 0 and 10 pF more on vref (%) | ≤ 1 | 6.2e-6 | 1.1e-5 | 2.7e-5 |
| the same 20 µs after a 100 µs drop to 0 V or 0.8 V (%) | ≤ 1 | 4.6e-8 | 6.5e-8 | 3.2e-8 |
| the same 20 µs after a 10 ns collapse to 0 V for 20 or 100 µs (%) | ≤ 1 | 4.5e-8 | 6.7e-8 | 3.0e-8 |
| the same 20 µs after en rises from 2 ms low, supply steady (%) | ≤ 1 | 6.2e-6 | 1.1e-5 | 2.7e-5 |
| the same 20 µs after a 1 µs low pulse on en (%) | ≤ 1 | 6.2e-6 | 1.1e-5 | 8.1e-6 |
| VREF error after the 10 µs ramp, worst of 30 mismatch samples (%) | ≤ 1 | | 3.9e-5 | |
| core start-up current into va in operation (nA) | ≤ 1 | 0.0011 | 0.0008 | 0.013 |
| supply current, bias outputs excluded (µA) | ≤ 160 at tt | 144.2 | | |
| supply current with en low (µA) | ≤ 0.1 at tt, ≤ 2 at ff | 0.0052 | | 1.82 |
| each bias output with en low, held at 1.2 V (nA) | ≤ 1 at tt | 0.028 | | |
| phase margin, core loop and reference loop (°) | ≥ 45 | 55.2, 69.1 | 60.6, 68.2 | 49.2, 69.5 |
| OTA input pair VSD at 125 °C (mV) | ≥ 150 | 354 | 424 | 283 |
| iout(125 °C)/iout(-40 °C) | 1.45 to 1.70 | 1.607 | 1.598 | 1.608 |

The rows of supply current with en low, bias outputs with en low, en start-up, en pulse, the 10 ns collapse and the 0.4 to 1.3 V compliance are the project's own; the others are the specification's. The same run caught the four planted faults of the whole reference: the OTA's inputs swapped (vref 0.092 V at ff), the core injector disabled (startup 89.5 % at ss), R1 with nine units (vref_typ 1.2808 V) and startup_ref's pull-down left enabled with en low (pd_idd 8.16 µA at tt). The model row (model_agreement) read 0.0121, 0.0093 and 0.0093 mV at tt, ss and ff in the same run. The model's other figures below come from the `make datasheet` run, before the core start-up circuit's input clamps, which the model leaves out.

The drawn blocks' own configurations (`signoff run signoff/bgr_core.toml` and `signoff run signoff/ota.toml` on 2026-12-25 at commit 7197e2d, whose circuits and layouts are those of the table, each SIGNOFF PASS) pass DRC in the PDK's KLayout deck and in Magic's full rules, match in LVS, catch the layout fault, and meet their block rows on the extracted netlist: the core's branch current with its loop closed by the testbench is 10.21, 7.13 and 15.16 µA at tt, ss and ff (5.5 to 18 µA), and the OTA's input noise at 10 kHz is 11.35, 9.73 and 13.67 nV/√Hz (at most 18).

`make crossings` ran the shortest benches at 40 crossings of process (tt, ss, ff, sf and fs), temperature, supply and passives on 2026-12-25 at commit 550b995, with `bgr_core` and `ota` extracted, on the circuits of the table. Every row was met at every crossing but one: ptat_headroom reads -9.5 mV at fs, -40 °C, 1.62 V, passives low, where the bias outputs' cascodes reach the edge of saturation (listed in `signoff/pending`). Least phase margin 48.2° at ff, 125 °C, 1.98 V, passives high; least PSRR 51.2 dB at sf, -40 °C, 1.62 V, passives low; least PSRR at 125 °C and 1.62 V 56.9 dB; least OTA pair VSD when hot 178 mV at fs; box coefficient 18.8 to 26.4 ppm/°C; bias outputs within 1.76 % from 0.4 to 1.3 V; every start-up, collapse and en case within 1.7e-4 %. The noise at 10 kHz runs from 219.8 nV/√Hz (fs, -40 °C, 1.98 V, passives low) to 403.3 nV/√Hz (sf, -40 °C, 1.62 V, passives high), and is judged at tt only. The report is `doc/crossings.rst`.

## Model

`model/` is a numpy and scipy model of the reference, VREF(T) = VBE3(I3, T) + (I3/I2)·(R2/R1)·(ΔVBE(T) + Vos(T)) with I2·R1 = ΔVBE + Vos. R1 carries M2's current I2, so the ratio is I3/I2, which is I3/I1 times the mirror's I2/I1. Its parameters come from block simulations at the corner that signoff sets: VBE and base current of the PNP groups over a grid of emitter currents (so the base-current and series-resistance terms are in them), the res_high_po units at their length and twice it (head and body, with the body's temperature coefficient), M1 to M3 at the drain voltages of the model's own operating point, and the OTA's offset, input noise and the offset's sensitivity to each device's threshold from the OTA alone. The model reads its unit counts and sizes from the netlist that the bench simulates, so a slip in the circuit moves the model too. The `model` bench (`python3 -m model.bench`) runs those simulations and the whole reference's temperature sweep at each corner and prints `vref_err_mv`, the largest gap between the model's curve and the sweep from -40 to 125 °C (row model_agreement, at most 1.5 mV at every corner). It then prints, as model estimates, VREF's spread over 1,000 mismatch samples (from the kit's mismatch coefficients and the block sensitivities, with the share of each source) and the 0.1 to 10 Hz noise in µV peak-to-peak and rms, integrated from the blocks' .noise densities. `tests/test_model.py` tests each equation on a case with a known answer and makes missing or garbled block results fail.

One run of `make datasheet` on 2026-12-25 at commit 90af135 ran the model bench at tt, ss and ff with `bgr_core` and `ota` extracted. The model's VREF lies within 0.0123, 0.0098 and 0.0093 mV of the transistor sweep at tt, ss and ff (model_agreement, at most 1.5 mV). At tt it finds ΔVBE of 54.888 mV, of which 1.094 mV is the PNPs' series resistance and 0.009 mV their base currents, an OTA offset of -14.9 µV, and I3/I2 240 ppm under 1. Its estimates at tt, 27 °C: a VREF sigma of 3.77 mV over 1,000 mismatch samples (OTA 3.22, mirror 1.72, PNPs 0.69, resistors 0.71 mV alone), against 3.71 mV from the 30 transistor samples, whose 95 % interval is 2.97 to 4.97 mV; 284.4 nV/√Hz at 10 kHz against the noise bench's 283.9; and 46.5 µV rms, 307 µV peak-to-peak from 0.1 to 10 Hz. Before this revision's power-down devices and bias output cascodes, the same bench on a copy of that crossing run's configuration (commit ee09703) gave 0.0122 mV at sf, -40 °C, 1.62 V, passives high and 0.0103 mV at fs, 125 °C, 1.98 V, passives low; the other 38 crossings were not run with the model.

A planted circuit fault (`tests/faults/r1_nine_units.patch`) writes R1 with nine units in the schematic and shorts the tenth in the drawing, so LVS still matches. The typical VREF row must fail: the vref bench gives 1.2808 V at tt against at most 1.26 V, and the model's VREF moves with it from 1.2236 to 1.2807 V (design notes, "R1 written with nine units").

Unmet items, each with its reason, are listed in `signoff/pending`, which CI prints. In short, the noise stretch of 200 nV/√Hz is not met, and the OTA's cascoded sink keeps 34.4 mV instead of 100 mV at 0.25 V output at ss. The bias outputs' cascodes leave -9.5 mV of ptat_headroom at one crossing (fs, -40 °C, 1.62 V, passives low).

## Datasheet curves

`make datasheet` runs the benches below with `signoff sim`, each into its own folder `build/signoff/datasheet_BENCH` (the model bench into `build/signoff/datasheet_model_CORNER`), and `doc/datasheet_plots.py` draws the curves from what they wrote. Every transistor curve is simulated with `bgr_core` and `ota` extracted and the other blocks as schematics. The benches took 10 minutes on two cores in the run of 2026-12-25 at commit 90af135, while the crossing run used six other cores, the model bench about 2 to 3 minutes a corner of it.

| Image | Curves | Benches and corners |
|---|---|---|
| `doc/datasheet_vref_temperature.png` | VREF from -40 to 125 °C, with the model's curve over each corner's | tc and model, at tt, ss and ff |
| `doc/datasheet_bias_temperature.png` | iout0 to iout3 held at 1.2 V, from -40 to 125 °C | tc, at tt, ss and ff |
| `doc/datasheet_psrr.png` | PSRR from 1 Hz to 1 MHz | psrr, at tt, ss and ff |
| `doc/datasheet_noise.png` | VREF noise density from 1 Hz to 100 kHz, .noise estimate | noise, at tt |
| `doc/datasheet_startup.png` | vdd, vref and iout0 over the 10 µs supply ramp and 20 µs after it | startup, at tt |
| `doc/datasheet_vref_histogram.png` | VREF of the model's 1,000 mismatch samples, with the 30 transistor samples over them | model and mismatch, at tt |

The 30 transistor samples are read from the logs of the mismatch bench's runs (`spec/mismatch/tt_sample_N/run.log`), because `spec/values.csv` keeps only their sigma. Each image names, at its foot, the runs it was drawn from, their day and the commit they ran at. `doc/datasheet_plots.py` fails, naming the file, when a run's output is missing.

![VREF over temperature](doc/datasheet_vref_temperature.png)

![Bias outputs over temperature](doc/datasheet_bias_temperature.png) ![PSRR](doc/datasheet_psrr.png)

![VREF noise density](doc/datasheet_noise.png) ![Start-up](doc/datasheet_startup.png)

## Layout

`layout/draw.py` draws `bgr_core` and `ota` with klayout.db and writes `build/gds/bgr_core.gds` and `build/gds/ota.gds` (`make layout`). Transistors, resistor units, MIM capacitors, taps and vias are drawn from the PDK's layers by the few functions of `layout/kit.py`. The PNP is the PDK's own pnp_05v5_W3p40L3p40 cell, read from the PDK when the script runs. GDS is never committed, so CI draws it before it signs off.

| Block | Bounding box | Area | Matching |
|---|---|---|---|
| `bgr_core` | 154.1 × 191.3 µm | 29,488 µm² | PNP array of 7 × 5 cells: Q1 at the centre of a 3 × 3 block with Q2's eight units around it, Q3 two columns over inside dummies of its own, a ring of dummies and a substrate tie ring. The collectors meet a met1 grid on every cell edge, strapped to the resistor field's ring, with the vss pin at the array's corner. M1 to M3 as two rows of W 20 fingers, each D AA BB CCCC BB AA D with dummies D. R1 and R2 in one array of five rows of 22 units, R1 down and up the two centre columns and R2 down and up the other columns, with a dummy at both ends of every row. va, vb and vref are sensed at Q1's emitter and at the top pads of R1 and R2 by wires that carry no current. RD1 and RD2 interleaved in one row with end dummies. Cc as 20 lvt gate-capacitor fingers under seven MIM units. |
| `ota` | 116.3 × 161.2 µm | 18,740 µm² | Input pair in its own well on tail, two rows of 60 W 25 fingers in A B B A order swapped between the rows, with end dummies. Tail units in rows above and below the pair. NMOS loads M3/M4 and M8/M6 as A B B A with end dummies, NMOS cascodes in a mirrored order with end dummies, the PMOS mirror as two A B B A halves (one in each vdd well, the second swapped) without dummies, PMOS cascodes as A B B A with end dummies, bleed stacks of the two sides interleaved. |

The areas are the bounding boxes that the run of the extracted columns printed (rows core_area and ota_area). Both blocks together take 48,228 µm² (0.048 mm²). The images below are made by `make layout-plots` (`layout/plot.py`) from the drawn GDS.

![bgr_core layout](doc/layout_bgr_core.png) ![ota layout](doc/layout_ota.png)

A planted layout fault (`tests/faults/r1_unit_shorted.patch`) shorts one of R1's ten units in the drawing. signoff's fault check applies it to a copy of the project, redraws it with `make layout`, and LVS must fail.

## Use

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice and the sky130A PDK under `PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. While items stay in `signoff/pending`, the verdict is `SIGNOFF OPEN`.

Run the reference at typical and print the table of its rows:

    make typical

Run the tests (the measurement and model tests, then the whole sign-off):

    make test

Both targets first run `make deps`, which installs the pinned Python packages of `requirements.txt` (numpy, scipy, matplotlib, pytest, klayout, pillow), and `make layout`, which draws the two blocks. `make test` then runs `signoff run` on each configuration: `signoff/lanrefbias.toml` (the whole reference), `signoff/bgr_core.toml` and `signoff/ota.toml` (the drawn blocks). `make typical` fails, naming the reason, when a bench leaves no table or a row reads "not measured". `.ci/run` runs the same `make deps`, prints `signoff/pending` and runs `make test`.

Run the shortest benches at the 40 crossings of process (tt, ss, ff, sf, fs), temperature (-40 and 125 °C), supply (1.62 and 1.98 V) and passives (high and low), eight at a time, and write `doc/crossings.rst` (outside CI; a run with six crossings at a time took 85 minutes on 8 cores on 2026-12-25, with the drawn blocks extracted):

    make crossings

It exits with an error when a crossing fails to run or a row is missed that `signoff/pending` does not list.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the top level |
| `benches/` | ngspice decks, with `fixture.sp` holding the supply feed and the loads that every whole-reference bench shares |
| `measurement/` | box-method coefficient, worst picks, sweep and rawfile readers, run after the decks by `python3 -m measurement.post` |
| `signoff/` | the sign-off configurations of the whole reference and of the two drawn blocks, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code and the model, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `layout/` | the drawing of `bgr_core` and `ota` (`make layout`) and the images of it (`make layout-plots`) |
| `scripts/` | the crossing run (`make crossings`) |
| `model/` | the model of VREF(T), its mismatch spread and its noise, and its bench (`python3 -m model.bench`) |
| `doc/` | the datasheet and its curves (`make datasheet`), design notes, the design review and the crossing report |

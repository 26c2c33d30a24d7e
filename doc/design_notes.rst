Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix now in the design. Figures name the bench and corner that showed them.

OTA input pair out of saturation when hot
------------------------------------------

With nfet_01v8_lvt loads in strong inversion, the input pair kept less than 0.15 V of VSD at 125 °C (ota_cm bench, ff). The pair's VSG at 125 °C and 20 µA a side is only 0.03 V (ff) to 0.21 V (ss), not the 0.29 V assumed in the second review, so its source sits near 0.60 V at ff and no strong-inversion load fits below it. The loads now run in weak to moderate inversion (W 100, L 12), with a gate near 0.46 V at ff, 125 °C. The pair keeps 164 mV at ff and 235 mV at tt, 125 °C (row ota_pair_hot).

OTA loads noisy in weak inversion
---------------------------------

Weak-inversion loads have a high gm, so each added about twice the pair's thermal noise. The OTA current went up instead: 20 µA a side in the block's first cut and 25 µA a side after the whole reference was closed, with the pair lengthened to L 1.5 for flicker noise. Because the load and pair gm both scale with current, the input-referred noise falls as the current rises.

OTA gain capped by the long-channel sink
----------------------------------------

Long nfet_01v8_lvt devices have an Early voltage of only 30 to 90 V even at L 32 to 60, so an uncascoded output sink held the open-loop gain near 60 dB. That would cost about 5 dB of PSRR. The sink is now a low-voltage cascode with a weak-inversion cascode device. Its margin with out at 0.25 V at ss is 42 mV, short of the 100 mV that a cascoded sink should keep there (row ota_sink_cascode, listed as unmet). In the closed loop the core gate sits at 0.33 V at ss, so the sink is not at its limit in use.

OTA PMOS mirror in triode
-------------------------

The OTA's PMOS mirror first ran with VSD 0.27 V against a VSDsat of 0.31 V, which gave 53.5 dB of gain. The cascode bias diode now has a lower W/L, so the mirror device has more VSD.

False operating point of the OTA servo
--------------------------------------

A bench servo gain of 1e9 V/A let the operating point land on a false solution at 125 °C with inp at -27 kV. The OTA benches use 1e7 V/A.

Start-up hand-over gap at ss
----------------------------

In the first core start-up circuit (sink W 1 L 2, injector W 4) the injector turned off before the sink took over at ss, -40 °C. isu rose to vdd - 0.2 V for about 100 ns, where the reference's lvt mirror loses its current. The sink is now W 4 L 1 and the injector W 8, and isu peaks at 1.32 V.

PTAT start-up idle current
--------------------------

A single pull-up (pfet_01v8, W 0.42, L 20) in startup_ref drew 0.83 µA at ff, 125 °C. Two in series draw 0.41 µA there and 0.48 µA at ff, -40 °C.

Temperature sweep after a transient
-----------------------------------

A ``dc temp`` sweep run after ``tran ... uic`` in the same ngspice session gave VREF of 1.53 V at 27 °C (ΔVBE read 90 mV). The state left by the transient, not the circuit, was the cause. Temperature sweeps run in their own deck (tc bench).

R2 count follows the OTA offset
-------------------------------

Each millivolt of OTA offset moves VREF by about 9 mV, so the R2 count for the least typical box TC moved between 89 and 90 as the OTA changed. It was swept again once the OTA and mirrors were final (tc bench at tt: 30.5 ppm/°C at 88 units, 21.3 at 89, 23.6 at 90) and fixed at 89 (the first cut's netlist held 90). With the drain resistors (below) I3/I1 rose by about 1.8 %, and the sweep gave 25.8 ppm/°C at 87 units, 19.0 at 88 and 26.9 at 89 (tc bench at tt), so R2 is now 88 units.

Noise over the row at first integration
---------------------------------------

The whole reference first gave 315 nV/√Hz at 10 kHz (noise bench, tt). The noise budget had no term for the PNPs' flicker noise. The kit's pnp_05v5 model has af = 1.3, and Q1, one unit at 10 µA, alone gives about 165 nV/√Hz, with Q2's eight units another 120. Two changes brought the total to 293 nV/√Hz: M1 to M3 went from L 5 to L 10 (lower gm and twice the gate area), and the OTA tail went from 40 to 50 µA. The supply current rose to 152 µA against the 160 µA row. The stretch figure of 200 nV/√Hz is out of reach with one PNP unit in Q1.

Missing devices in the noise shares
-----------------------------------

ngspice names MOSFET noise generators ``onoise.DEVICE.SOURCE`` and the others ``onoise_DEVICE_SOURCE``. The share code first read only the second form, so the MOSFETs were missing from the shares, which summed to about half. It now reads both, and the shares sum to 100 %.

M3 out of saturation when hot at low supply
-------------------------------------------

With M1 to M3 at four fingers of W 20 L 10, M3 kept VSD above VSDsat but not twice it at 125 °C and 1.62 V (vref bench at ff process, 1.62 V, 125 °C: VSD - 2 VSDsat = -75 mV). Its gds/I there is about 1.5 times that of M1, whose drain sits at va, so VREF follows vdd and PSRR fell to 34 dB (psrr bench, same conditions). The fingers are now W 40, which gives +52 mV and 40.2 dB there and costs about 5 nV/√Hz of noise at tt. The 45 dB row is still missed at 125 °C and 1.62 V (row psrr_hot_low). A wider M3 costs the noise row, so the remaining fix needs M1 and M2 to run at M3's drain voltage.

Start-up stalled on a slow ramp
-------------------------------

On a 1 ms supply ramp at tt the first cut's VREF was still 0.18 V 0.5 ms after the ramp (startup_slow bench, 85 to 99.97 % error). startup_ref's nfet sensed na, which reaches about 0.45 V while ptat_ref runs at a few nA, so the pull-down let go inside the wrong state. startup_ref now senses three replicas of ptat_ref's mirror unit (pfet_01v8_lvt W 8 L 4) on pg into a sink of twelve long nfet_01v8 in series, and an inverter holds the pull-down on until the branch current passes 92 to 374 nA over the 40 crossings. A sink of W 0.42 units found no operating point at ss, -40 °C, so the units are W 0.5.

Core start-up held off by a charged vref
----------------------------------------

startup_core sensed vref, which a consumer's capacitor holds through a supply drop, so at sf, -40 °C the injector stayed off while the core restarted in a wrong state. It now senses a pfet_01v8 W 4 L 10 replica on vg into a diode, whose mirror (eight times) takes isu once the core carries 2 to 4 µA. In a first version the injector's gate followed isu directly, and va then held isu high through the injector, so the core settled with the injector on and drawing current out of va (52 mV VREF error, 263 ppm/°C at ff). An inverter on isu that trips two VGS up, above any VBE, now drives the injector's gate.

Cascode bias that does not track
--------------------------------

To give M1 and M2 the VSD of M3, cascodes under them were first biased from an nfet follower on vref. The follower's VGS and the pfet cascode's VSG drift about 150 mV apart from -40 to 125 °C, which left M1's drain 63 to 122 mV above vref when cold and PSRR at ff, 125 °C, 1.62 V at 41 dB. A unity-gain buffer of vref with an lvt level shift at the cascode's current density tracked (drains within -11 to +3 mV of vref, 53 to 57 dB at 125 °C and 1.62 V), but it added 1.2 µA, fourteen devices and a positive path from vref to the drains, and raised the noise to 299.7 nV/√Hz. Drain resistors equal to R2 replaced it. Because va = vb = VBE(Q1) = VBE(Q3) at balance, the drains sit at vref's level at every corner with no current and no bias, and PSRR at 125 °C and 1.62 V is 59.0 to 60.6 dB at tt and at least 56.8 dB at every process (crossing run).

Phase margin lost to the drain resistors
----------------------------------------

Drain resistors of 88 wide units (W 5.73 µm) brought the core loop's phase margin from 57.6° to 52.6° at tt and to 46.7° at sf, 125 °C, 1.98 V, passives low (loop bench), from the pole of their own capacitance at the drains. Units of W 1.41 µm with the same head-to-body ratio have about 15 times less capacitance, and the margin came back to 56.8° at tt with the first cut's OTA.

OTA input pair out of saturation at fs when hot
-----------------------------------------------

At fs and 125 °C the pair's drains sit at the NMOS loads' VGS, which the fast NMOS does not lower enough against the slow PMOS pair's small VSG, so the pair kept 71 to 81 mV (ota_cm bench). Bleed sinks now take most of each pair half (about 25 µA of 35 µA at tt, ota_ac operating point), and the loads (W 75 L 6) run at 10 µA. In the OTA's first version with them, gated from the bias diode, the pair kept 159 mV or more at every hot crossing, the OTA's gain was 86.3 dB at tt and its input noise 11.8 nV/√Hz (ota_ac bench). The next entry moved their gate.

Start-up lost at fs when hot to the OTA's bleed sinks
-----------------------------------------------------

The first crossing run of the closed schematic missed the startup row at the four fs, 125 °C crossings (88 to 89 % error) and startup_cycle there (up to 92 %). The bleed sinks, gated from the ibias diode, came on before the slow PMOS tail, whose bias node carries about 18 pF of gate (estimated from its area) and is charged by 2.5 µA. They pulled the pair's drains and tail down by about 1 V, and the pair's gate capacitance dragged va and vb to -0.6 V, so VREF reached its final value only near 50 µs. The bleed gate now comes from a diode fed by a copy of a tail unit, so the bleed can never run ahead of the tail. The second crossing run met every row, and the noise at tt fell to 283.9 nV/√Hz (full sign-off run).

Phase margin at ff with the final OTA
-------------------------------------

With the bleed OTA's higher gain and gm, the core loop's phase margin fell to 46.6° at ff (loop bench). Two more lvt gate-capacitor units took Cc from 45 to about 53 pF, which gives 50.6° at ff and at least 49.8° over the 40 crossings (full sign-off run and crossing run), with no start-up row missed.

False operating point of the OTA bench
--------------------------------------

With the bleed sinks, the ota_ac bench's servo (gain 1,000) let the operating point settle at fs, 125 °C, 1.98 V with inp near -1,370 V, where the model's current folds back, and its transient for the supply current stopped on a too-small time step at fs, -40 °C, 1.98 V. A clamp or a node set on the servo made the transient hang at tt. The servo now has unity gain, which bounds its correction by the output swing, and the bench runs no transient. The OTA's supply current is judged in the whole reference (idd bench).

Latch in ptat_ref's amplifier
-----------------------------

With a 2 µA amplifier tail and the old mirror-load ratio, the operating point at ss found a stable state with pg at 0.17 V and 437 µA per output. The load now has the W/L of the tail source (W 20 L 10), and the tail is one full unit.

Injector fault caught at ss only
--------------------------------

With the injector disabled, the core still starts through the OTA by itself at tt and ff within the 20 µs, and misses only at ss (startup row, 89.4 % error in the full sign-off run) and in the mismatch samples at ss. The fault is therefore judged on the startup row, which runs at every corner. The design is not changed to make the fault easier to catch.

Device probes lost on extraction
--------------------------------

Once bgr_core and ota were simulated from their extracted layouts, the vref, ota_cm and ota_swing benches failed with "no such device" because extraction renumbers the devices. Each of those benches now drives a replica of the judged device (one M3 finger, a tail unit, a unit of each pair side, the output branch's four devices) from voltage-controlled copies of the drawn device's terminal voltages and reads the replica's operating point. At tt on the schematic the replica gives M3 a margin of 321.6 mV against 319.8 mV from the device itself (vref bench), and the OTA's sink margin at ss is unchanged at 32.7 mV (ota_swing bench).

PNP collector taps at the cell pitch
------------------------------------

The kit's pnp_05v5_W3p40L3p40 cells placed at their 6.7 µm size leave 0.26 µm between neighbouring collector taps, under the 0.27 µm tap spacing (difftap.3 in the KLayout deck, diff/tap.3 in Magic). Tap bridges are drawn along every shared cell edge, so the collector rings merge into one.

Diffusion too far from a well tap
---------------------------------

Magic's latch-up rule (LU.3) flagged p diffusion more than 15 µm from an n tap in the middle of the W 40 mirror fingers and the W 55 gate capacitors, and LU.2 and LU.3 flagged the OTA's 25 µm pair rows, 20 µm PMOS rows and 18.75 µm load rows. The mirror is drawn as two rows of W 20 fingers with an n-tap strip between them, the gate capacitors as W 27.5 fingers on the mirror's well, and the OTA has tap columns inside its rows. LVS merges the parallel fingers into the schematic's widths.

Upper gate-capacitor row on the well only
-----------------------------------------

After the capacitors were split into two rows, the upper row and its tap strip reached the rest of vdd only through the n-well, which LVS refuses. Met2 links now join that tap strip to the mirror's tap ring.

Small metal islands
-------------------

A 0.4 µm met3 square in the vg via stack was under the 0.24 µm² minimum area (m3.6 in both decks). Stacks that carry no wire on met3 are 0.6 µm square.

Implants of the tighter resistor array
--------------------------------------

At the 6.21 by 12.88 µm pitch of the compact core, each unit's own rpm and psdm sat 0.08 and 0.26 µm from its neighbour's (rpm.2 and psdm.1, 648 errors). One rpm and one psdm shape now cover each whole resistor array. The pitch is the 0.48 µm side spacing and 0.52 µm end spacing that the PDK's own resistor array generator in Magic uses.

Floating dummy resistors
------------------------

In an earlier arrangement of the resistor array, dummy units shorted end to end but tied to nothing left a floating node, and the core bench's operating point failed to a transient one that read 51.3 µA of branch current. Every resistor dummy is tied to the substrate ring at its row end.

MIM keep-outs
-------------

Magic refuses a via2 under a MIM, and other met3 must stay 1.34 µm from a MIM's plate (1.2 µm in the KLayout deck). The bottom plates' vias to vdd lie beside the upper MIM row, and the vg drop and the emitter routes keep out of the plates.

OTA gate contacts of neighbouring rows
--------------------------------------

Two bleed rows that share a gate bar had their gate contacts on the same fingers, 0.03 µm apart in poly (poly.2), and their two npc strips 0.19 µm apart (npc.2). The rows are 1.2 µm apart, which also keeps the contacts 0.19 µm apart, and the lower row's bar and npc reach the upper row's. Overlapping bars of one net get a single via, because two stacked vias broke the via width and spacing rules.

Low-Vt implant slivers
----------------------

Cutting the OTA's tap columns out of the lvtn left slivers under the 0.38 µm width (lvtn.1a). The implants and lvtn are opened (shrunk and grown by 0.19 µm) before they are drawn.

OTA ports shorted and gates floating in LVS
-------------------------------------------

In the compact OTA, the cascodes' ibias gate bar ran over the end dummy's gate tie on vss, which shorted the ports vss and ibias. The cascode row is now flush right, so the bar stops before the dummy. Two gate bars (the PMOS cascodes' vcp and one tail group's vtp) lay off the line of their nets' met3 wires, so LVS found 11 PMOS classes against 10 with those gates floating. The wires were moved over the bars.

Unequal capacitance of d1 and d2
--------------------------------

In the OTA's first drawing, d2 had 13.8 fF (2.6 %) more capacitance than d1 in the netlist from ``signoff extract``, because its bar faced the cascodes' ibias bar and the vtp wire ran on its side. The compact drawing puts a vss strap beside both bars and the bias wires beside vss, which leaves 2.6 fF (0.46 %). inp and inn differ by 1.5 fF (0.46 %).

Resistor unit shorted in the drawing
------------------------------------

The planted layout fault (tests/faults/r1_unit_shorted.patch) shorts one of R1's ten units with met1. LVS catches it: after merging the series units it finds R1 with L 73.8 µm in the layout against 82 µm in the schematic. Had LVS missed it, R2/R1 would rise by 11 %. The same slip in the schematic gives VREF 1.2808 V at tt (vref_typ missed by 21 mV) and a box coefficient of 148 to 160 ppm/°C at tt, ss and ff (tc missed at every corner), from the vref and tc benches on the schematic. The bias outputs do not move, because ptat_ref has its own resistor.

Threshold steps that stayed in the OTA
--------------------------------------

The model's sensitivity deck stepped each OTA device's threshold, ran an operating point and put the threshold back from a vector saved before the step. ngspice keeps a vector in the plot that was current when it was made, and each ``op`` makes a new plot, so the restore found no such vector ("&old: no such variable", later "&dvt_base") and every step stayed in for the devices after it. The threshold now goes through shell variables (``set``), and a last operating point must give back the offset of the first within 0.1 µV, or the bench fails (model bench, tt).

Sensitivity run over every finger
---------------------------------

Stepping each of the OTA's 431 extracted devices alone took about 6 minutes at tt in an earlier session's model bench, the longest part of the bench. Fingers of one transistor (same model, nets and size) are now one group, stepped through one finger, whose sensitivity stands for each finger of the group; each finger still draws its own threshold in the mismatch samples. The OTA has 120 groups, and the sensitivity deck took 51 s at tt in the make datasheet run of 2026-12-25 (times of its files), the whole model bench 2 minutes.

OTA servo without an operating point at ss
------------------------------------------

The model's OTA offset deck held the output at the mirror's gate voltage with a servo of gain 1e3. At ss and -40 °C gmin and source stepping failed and ngspice's transient operating point ran past the bench's 10 minutes (model bench, ss). The servo now has unity gain, as in the ota_ac bench, which bounds its correction by the output's swing; the output then sits one offset (some 15 µV) below its target, which moves the offset by the offset over the OTA's gain, a few nV. With it, the deck's 34 temperatures ran in under a minute at ss when run alone.

Model not settled in two passes at ss
-------------------------------------

The model solves the core, simulates the mirror and the OTA at that operating point and solves again. Two passes left VREF moving by 12.0 µV at ss, over the 10 µV the model accepts (model bench, ss). The model now makes up to four passes and stops at the first that moves VREF by 10 µV or less; tt and ff settle on the second.

PNP current at the end of its table
-----------------------------------

The loop's balance is sought between the ends of the PNP tables, and M2's current at the top end, m21 × (40 µA / m21), came out a rounding step over 40 µA and was refused as out of the table (model bench, tt). The range check now allows a part in 1e9 beyond either end.

R1 written with nine units
--------------------------

The planted model fault (tests/faults/r1_nine_units.patch) writes R1 with nine units in the schematic and shorts the tenth in the drawing, so LVS still matches (``signoff run signoff/bgr_core.toml --only lvs`` on a patched copy passed). R1 is 10 % low, so the core current rises from 10.21 to 11.36 µA and the model's VREF moves from 1.2236 to 1.2807 V at tt (+57.1 mV), with the model still within 0.0114 mV of the transistor sweep; the vref bench reads 1.2808 V, which misses vref_typ (at most 1.26 V). The model's noise estimate at 10 kHz rises from 284.4 to 302.3 nV/√Hz. These are the model and vref benches at tt on a patched copy at commit a4f8320 with the later servo change; the bias outputs do not move (9.89 µA), because ptat_ref has its own resistor.

Trapezoidal error in the hold currents
--------------------------------------

The first power-down run read each bias output at -474 nA with en low, while an operating point with en low gave 0.045 nA (powerdown bench, tt). The error came from trapezoidal integration: after en falls, the currents of the zero-volt hold sources carried a slowly decaying error of 0.2 to 0.5 µA, which a tighter reltol cut to about 1 nA and gear integration removed (0.045 nA, matching the operating point). The same error gave the first en_pulse run 3.46 % on one output at tt. Every transient bench that reads the hold currents (startup, startup_slow, startup_cycle, enable, enable_pulse, powerdown) now runs with gear. With it the startup bench at tt reads 9.2e-6 % on vref and 1.1e-6 % on the outputs.

Power-down current of the unbiased nodes
----------------------------------------

With en low every bias is gone, so the OTA's and startup_ref's inner nodes float and relax by leakage. The supply current falls from 0.19 µA 55 µs after en falls to 0.1 µA at 100 µs and 6 nA at 2 ms (one-off transient of the powerdown deck at tt), so the powerdown bench averages the current from 1.9 to 2 ms after en falls. At ff, 1.98 V and 125 °C the current settled at 3.67 µA, over the 2 µA of pd_idd_hot. An operating point with en low and each block's supply measured apart gave 2.95 µA in the OTA. Its bias input iota floated up to 0.27 V on the leakage of ptat_ref's mirror outputs, so the OTA's own bias devices half turned its tail on. iota is now pulled to vss by an nfet on the inverted en inside ptat_ref, which brings the whole reference to 1.87 µA at ff (powerdown bench, ff). Of that, 1.54 µA is still the OTA: its tail of 27 lvt units leaks at zero VSG into the pair, and the bleed sinks, whose gate rises to 0.35 V on the leakage of their own bias source, carry it to vss. The tail and bleed nodes are inside the drawn OTA, so the remaining leakage goes with the OTA's redesign.

Noise off typical
-----------------

The noise at 10 kHz is 283.9 nV/√Hz at tt, 376.7 at sf and 246.3 at fs (noise bench at tt, 27 °C and 1.8 V, and one-off copies of its deck with the sf and fs model files). Q1's flicker noise alone gives 160, 257 and 112 nV/√Hz at vref at the three. The transfer from a current injected at va to vref at 10 kHz is 24.7 kΩ at all three (the same copies, with an AC current source at va), so the difference is in Q1's own noise. The kit's model card gives the pnp_05v5 a forward beta of 16.603 × dkbfpp5x × sw_nw_rs_mult^0.95, and sw_nw_rs_mult, the n-well sheet-resistance multiplier, comes from the FET corner's parameter file: 1.0 at tt, 0.42 at sf and 1.9 at fs. Beta is therefore about 18.7 at tt, 8.2 at sf and 34.5 at fs, and the base current at 10 µA is 2.3 times the typical one at sf and 0.54 times at fs. With af = 1.3 the flicker current density goes as the base current to the power 0.65, a ratio of 1.71 at sf and 0.67 at fs against the measured 1.60 and 0.70. The PNP's beta follows the MOS corner through the n-well, so the PNP noise does too. ``make crossings`` now prints the noise at every crossing. The noise row stays at typical, and the filter of the next revision takes the density at every crossing down by about three.

Bias output compliance
----------------------

The uncascoded output mirrors (ten pfet_01v8_lvt units of W 8 L 4 on pg) give each bias output about 2.7 MΩ. Held from 0.4 to 1.3 V against its value at 1.2 V, an output moved by 2.98 % at tt (compliance bench, tt), with 3 % first left at 0.40 V, and by 4.45 % at ss (compliance bench, ss), where it left 3 % below 0.68 V. Each output now has a pfet_01v8_lvt cascode (W 40 L 1) between its units and the pin. Its gate vc comes from a diode-connected pfet_01v8_lvt (W 3 L 20) fed by an nfet_01v8 copy (W 16 L 4) of the amplifier's tail diode, so vc adds no loop of its own. With en low a pfet_01v8 on en puts vc at vdd, and the outputs float. The compliance bench now reads 0.095 % at tt, 0.213 % at ss and 0.056 % at ff, and every output stays within 3 % down to 0 V. The worst crossing is fs at 125 °C and 1.62 V with 1.760 %, because the cascode is in triode there at 1.2 V held. The bias branch costs 1.03 µA at tt (idd bench, 143.09 to 144.12 µA).

Mirror ratio under the cascode
------------------------------

The cascode holds the output units at a VSD near 0.37 V at tt, against about 1.07 V in the loop's branch units. With the units kept at W 8, the outputs read 9.7676 µA against 9.8898 µA before (vref bench at tt, rerun from its run folder with the units at W 8), 1.24 % low. The output units are W 8.1, which gives 9.8909 µA (vref bench, tt). The units' VSD rises from 0.26 V at ss, -40 °C to 0.53 V at ff, 125 °C, so the residual error follows temperature, and ptat_ratio moved from 1.582 to 1.607 (tc bench, tt).

The fixed VSD also ends a cancellation on supply. The branch units' VSD follows vdd, and it used to be matched by the outputs' own. Now it reaches the outputs alone, and bias_line rose from 0.39 to 0.94 % at tt and from 0.31 to 1.60 % at ss (bias bench). At ff it fell from 0.65 to 0.43 %.

Compliance bench run time
-------------------------

In the whole reference, every point of a DC sweep needs dynamic gmin stepping. The first compliance bench swept each output from 0 to 1.3 V in 10 mV steps and took about 9 minutes at tt on the design before the change (compliance bench, tt). The stepping comes from the OTA under the hs compatibility mode that the simulator's start-up file selects. The OTA alone with fixed inputs needed 12 gmin steps in 12 points with the mode and 2 without it, while the PTAT reference and the bandgap core alone needed none. A schematic deck of the whole reference needed 20 in 20 points with the mode and 2 without it. The bench therefore sweeps in 50 mV steps and refines in 5 mV steps only across the step where an output leaves 3 %. With the cascoded outputs it takes 3.5 minutes at tt, 3.4 at ss and 1.5 at ff.

Substrate ties of the PNP array
-------------------------------

The PNP array's collector ring had no metal path to vss. Magic takes the substrate as one node, so LVS matched, but a metal-only connectivity pass (layout/paths.py on the drawing of 528ad53) found the ring, with the bases tied to it, as a net of its own from (105.2, 150.5) to (147.4, 185.9) µm, and the 30.6 µA of the three PNPs returned through some 70 µm of substrate. Every cell edge of the array now carries li that joins both collectors and an mcon column up to a met1 grid, the vss pin sits on the array's ring as the star point, and a met2 strap 8 µm wide ties that ring to the resistor field's ring. The same pass at c7f4ff6 finds all 35 collectors and every substrate tap on the vss pin's net, 0.74 Ω from Q1 to Q3's collectors together to the pin, and bases 26, 23 and 21 µV above it (Q1, Q2, Q3 at their own currents). Li alone, without the grid, left them 0.46 to 0.56 mV above it.

Sensing of the ΔVBE loop
------------------------

The OTA sensed va at RD1's pad and vb just above R1's top pad, so Q1's 10 µA crossed 21.1 Ω and R2's current 8.4 Ω of metal that the OTA also saw, and single cuts at the pads and on e2 and e3 put 36.9 Ω in series with R1 and 205.8 Ω with R2 (layout/paths.py on the drawing of 528ad53). va, vb and vref are now sensed by wires that leave Q1's emitter and the top pads of R1 and R2 on their own stacks and meet the current only in the pad's own met1. Every resistor pad has via arrays, e2 is 6 µm of met3 and the Q2 ring is doubled on met3, and e3 is 1 µm of met3. At c7f4ff6 the shared resistance is 0.33 Ω on va, 0.13 Ω on vb and 0.13 Ω on vref, and R1 and R2 carry 993 and 892 ppm of series metal. The script estimates the metal's whole effect on VREF at +19 µV at 10 µA. The extracted netlist holds capacitance only, so VREF at tt (1.22362 V) and the box coefficient (18.18 ppm/°C) did not move in the vref and tc benches.

Placement of Q3 and the MIM
---------------------------

Q3 stood in the column next to the Q2 block, so three of its neighbours were Q2 units, and the lowest MIM row overhung four PNP dummies. The array is now 7 × 5 cells with Q3 two columns beyond the block and dummies on all eight of its sides, and it sits above the MIMs: its ring starts at y 155.5 µm and their met3 ends at 154.4 µm. The core grows from 27,459 to 29,488 µm² (154.1 × 191.3 µm, make layout at c7f4ff6).

Metal over matched resistors
----------------------------

Four met2 bridges between R2's rows and the e3 route crossed eight R2 bodies, and the vb route's met4 crossed twenty RD bodies. R2 now runs down and up the columns beside R1, so its units join by met1 risers as R1's do and all four chain ends sit on the top row. The long routes enter the field over R2's top heads and the middle tap strip. No met2, met3, met4 or MIM lies over any resistor body. Each unit's own head pad overlaps its body's end by 0.05 µm alike.

Metal left over matched devices
-------------------------------

Three crossings stay in the drawing. The e2 ring on met3 lies over the emitters of the eight Q2 units alike, except the unit where the lead-out leaves, because moving the lead-out to a path over dummies only would cost a row of the array. The met3 drops from the M1 and M2 drain buses cross one M1 finger of the lower row, and the vg links on met3 cross one B and two C fingers, because rerouting them needs the drain buses drawn again. The vref drop lies over a dummy finger only. R1 and R2 carry 993 and 892 ppm of series metal, a difference of 99 ppm that moves VREF by about -47 µV (layout/paths.py at c7f4ff6). Exact balance would need e3 narrowed from 1 µm back to about 0.6 µm, and e3 stays at 1 µm, as case R10 of the design review asks.

PTAT reference start-up after a fast collapse
---------------------------------------------

startup_ref sensed ptat_ref's current with three replicas of a mirror unit (pfet_01v8_lvt, W 8 L 4) on pg, loaded by twelve nfet_01v8 of L 20 in series, and an inverter turned the pull-down on pg on while the replicas carried less than that sink. In case R11 of the design review (fs, 125 °C, 1.62 V, passives high, 10 pF more on vref, the supply falling to 0 V in 10 ns, 50 µs off and back in 10 µs), Cc and ptat_ref's capacitor drive vg and pg below vss during the fall, and after the return pg sits about 50 mV under vdd. At fs and 125 °C the three lvt replicas carry 146 nA at that VSG (65 nA at zero VSG) against 121 nA in the nfet chain, whose current falls when hot, so the sense node rose to 1.53 V and read a stalled loop as running (operating points of the old sense devices alone, fs models, 125 °C, 1.62 V). The review saw the pull-down stay off for 17 µs. VREF was 0.4708 V 20 µs after the return (61.4 %, startup_cycle deck with the case's parameters, commit 10b9e0f).

The threshold now tracks the leakage that fooled it. One replica of a quarter of a unit (W 2 L 4) feeds an nfet diode, and two copies of that diode pull the node kick down. kick is pulled up by seven pfet_01v8 of W 0.5 L 20 in series with their gates on vss, about 88 nA at tt and nearly flat over temperature, and by eight replicas held off, whose leakage at zero VSG is four times the replica's own. While kick is high, an nfet of W 0.5 L 8 in series with a switch on en pulls pg down, so the pull-down is engaged by default and lets go only once the replica carries more than the floor and its own leakage together. No capacitor is placed on rd or kick. They carry only the devices' own load, about 0.1 pF of nfet gate on rd and the pull-down's gate and seventeen drains on kick, and the floor lifts kick again once the returning supply passes one pfet_01v8 threshold (design review, case Q3). The case above now gives 1.21894 V (7.5e-8 %). After release the circuit draws about 0.4 µA, and the supply current moved from 144.12 to 144.24 µA (idd bench, tt).

The sign-off run of this revision (``signoff run signoff/lanrefbias.toml``, 2026-12-25, circuits of commit cb2ca3c) meets startup_collapse at every corner, worst 6.3e-8 % at ff with 10 pF more and 20 µs off, and startup_cycle, startup_slow, startup, en_startup and en_pulse with it. A copy of startup_ref with the enable switch's gate on vdd (fault startup_ref_sink_on) draws 8.16 µA with en low at tt and fails pd_idd.

Core start-up from en after a long power-down
---------------------------------------------

The first crossing run of the power-down revision missed en_startup at fs, 125 °C, passives high: 20 µs after en rose, VREF was -75 mV at 1.98 V (106 %) and 1.32 V at 1.62 V with 10 pF more (8.3 %), while the bias outputs were within 0.0003 % (enable bench, crossing run at commit 90af135). With en low the OTA has no bias, and the leakage of its 27 lvt tail units lifts the tail node to 1.89 V, while va and vb sit at 0.38 and 0.31 V. The input pair, about 19 pF of gate a side, is then strongly inverted at a VSG of 1.5 V. When en rises, the tail falls to 0.61 V within 1 µs and the pair's channel charge drags va and vb to -0.83 and -0.94 V (one-off transient of the crossing's enable deck with the OTA's tail, va and vb saved). The pair's n-well is on the tail, so the OTA stays dead until the injector's 1 µA has lifted va again, about 20 µs later. The bench held en low for only 20 µs after the supply ramp, where the tail had not drifted far at the three corners. With en held low for 1 ms instead, ff showed the same kick (va -0.75 V) and VREF came within 0.01 % only at 20 µs, and fs took 30 µs.

Two equal clamps in startup_core, nfet_01v8_lvt of W 2 L 1 from vdd with their gates on na and their sources on va and vb, now lift both nodes back to one threshold under ptat_ref's VBE as soon as ptat_ref runs. In operation their VGS is the VBE step from 2 to 10 µA, -42 mV at 27 °C and -58 mV at 125 °C, and each leaks 3.5 pA at ff, 125 °C (operating point of the enable deck at ff). The enable bench now holds en low for 2 ms, as the powerdown bench does. With it, VREF comes within 1 % 17.2 µs after en at ff with 10 pF more before the clamps and 5.5 µs after (enable bench at ff on commits 7197e2d with the new bench and 0972d81). The clamps mend the time but not the cause: the pair still dumps its charge, and each clamp's source junction conducts into the substrate while va or vb is below about -0.4 V (design review, cases C1 and C2). An en-gated switch that holds the OTA's tail at vss while en is low removes both, and it goes in with the OTA's redesign.

Output cascodes at the edge of saturation
-----------------------------------------

The crossing run at 550b995 finds the bias outputs' cascodes with -9.5 mV of VSD - VSDsat at fs, -40 °C, 1.62 V, passives low, the one crossing that misses ptat_headroom, while the output units there keep 199 mV. The cascode gate vc sits one lvt diode under vdd, so at the low supply and cold the units take more of the 0.42 V between vdd and the held output than the cascode does. At 125 °C and 1.62 V, where ptat_headroom is not judged, the cascodes are in triode by 123 to 269 mV at every process (ptat_block bench at the crossings), and the outputs still stay within 1.76 % from 0.4 to 1.3 V (compliance bench, worst at fs, 125 °C, 1.62 V, passives low). A cascode gate about 100 mV nearer vdd would share the margin, but it moves the units' VSD, and with it the W 8.1 correction of the mirror ratio, so it is left for the drawing of ptat_ref and the row stays in the pending list.

The first crossing run of this revision also reported crossings at 125 °C and 1.62 V as not run. signoff sim judges every row at the corner it is given, so ptat_headroom, which holds at -40 °C only, set the exit status there although the report left the row out. scripts/crossings.py now decides whether a crossing ran from every row that signoff judged.

Rows left out of reach
----------------------

Two rows stay in the pending list with their best figures.

ota_sink_cascode asks 100 mV of VDS - VDSsat of each of the OTA's two sink devices with the output at 0.25 V at ss. The drawn OTA gives 110 mV on the load and 34.4 mV on the cascode (ota_swing bench, ss), so their VDSsat add to 106 mV. A one-off ngspice deck (an nfet_01v8_lvt diode at 10 µA driving a copy of itself at VDS 0.3 V, ss models, -40 °C) read VDSsat 40.8 mV at W 100 L 2 and 31.6 mV at W 500 L 2, deep in weak inversion, so two stacked devices leave at most (250 - 63)/2 = 94 mV each at any split of the 0.25 V. Three sinks were tried: an uncascoded long sink, which held the OTA gain near 60 dB and would have cost about 5 dB of PSRR (above); a low-voltage cascode with a weak-inversion cascode device, 42 mV; and the final cascode, 32.7 mV on the schematic and 34.4 mV drawn. The cascode stays, because in the closed loop the core gate sits at 0.374 V at ss, above the 0.25 V of this row.

noise_stretch asks 200 nV/√Hz at 10 kHz. The model's legs at tt (make datasheet run) give 164 nV/√Hz from Q1 and 152 nV/√Hz from R1 with Q2 at the output, 224 nV/√Hz together before the OTA (105) and the mirror, so the stretch figure needs larger PNP legs or more current, and the supply current row (143.1 of 160 µA) leaves no room for a higher branch current. The three changes so far gave 315 (first integration), 293 (mirror L 5 to 10 and OTA tail 40 to 50 µA) and 283.9 nV/√Hz (bleed gate from a tail copy), all in the noise bench at tt.

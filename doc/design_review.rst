Design review
=============

The plan was checked against the specification before any circuit was drawn, by working concrete failing cases through it by hand. A second check of the revised plan followed. Each table gives the failing case, its severity, the fix now in the design and the test or run that covers it. Rows and benches are named as in ``signoff/lanrefbias.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - 
     - Failing case
     - Severity
     - Fix
     - Test
   * - D1
     - The long-channel pfet_01v8 threshold is near 1.05 V (1.16 V at ss, -40 °C), so the core gate sits near 0.29 V at ss, 1.62 V, where a cascoded NMOS output leg of the OTA falls into triode.
     - serious
     - The OTA's output sink is an uncascoded long-channel NMOS, saturated from 0.25 V to 1.0 V.
     - ``ota_swing`` bench at ss, rows ``ota_swing`` and ``ota_sink_cascode``; rows vref, psrr and pm at ss. The sink is cascoded for gain and keeps 42 mV at 0.25 V, not 100 mV, so ``ota_sink_cascode`` is listed as unmet.
   * - D2
     - A MOS-pair ΔVBE/R cell with a diode PMOS on a PNP needs 1.65 V or more at ss, -40 °C.
     - serious
     - ``ptat_ref`` is amplifier-forced, with pfet_01v8_lvt sources on pg and an nfet_01v8_lvt-input amplifier.
     - ``ptat_block`` bench at ss and tt, -40 °C, 1.62 V, row ``ptat_headroom``; ``loop`` bench prints pm_deg of both loops.
   * - D3
     - With va near 0.84 V at ss, -40 °C the input pair and a strong-inversion tail need 1.61 to 1.71 V.
     - serious
     - Tail in weak inversion, pair deep in weak inversion with its n-well on its common source.
     - ``ota_cm`` bench at ss, row ``ota_cm_margin``; startup row at ss.
   * - D4
     - M3 runs at a different VSD from M1 and M2, which moves VREF by 2.4 to 6 mV; a model without I3/I1 misses model_agreement.
     - serious
     - The model takes I3/I1 from M1 to M3 simulated alone at their real drain voltages.
     - Not built yet: the model and its bench are listed in ``signoff/pending``.
   * - D5
     - The noise budget left out the mirrors' transfer through R1 and R2 and their flicker noise.
     - serious
     - M1 to M3 with L of at least 4 µm and 300 µm² or more each, OTA loads with low gm. The kit's PNP flicker noise, which no budget held, turned out to be the largest term (Q1 alone about 165 nV/√Hz), so M1 to M3 went to L 10 and the OTA to 25 µA a side.
     - ``noise`` bench prints each device's thermal and flicker share.
   * - D6
     - A 10 to 25 pF Cc ignores the OTA's first mirror pole and leaves under 20° at ff.
     - serious
     - Cc sized from the mirror pole at ff, as a pfet_01v8_lvt gate capacitor with MIM over it.
     - ``loop`` bench, row pm at ff; startup at ss.
   * - D7
     - A start-up error measured against the run's own last sample reads 0 % when the loop holds a wrong state.
     - serious
     - Final values come from an operating point at the final supply in the same deck.
     - ``startup`` bench; fault ``injector_disabled``.
   * - D8
     - Holding the bias outputs at 1.2 V while vdd ramps from zero forward-biases the output drains.
     - serious
     - In the start-up and supply-current benches each hold follows 1.2 V·v(vdd)/vdd.
     - ``startup`` bench, row ``startup_supply_current``.
   * - D9
     - M3 has 0.385 V at 1.62 V, under twice its saturation voltage, and DC PSRR falls to 44 dB at L = 2 µm.
     - minor
     - M3's VSDsat at most 0.17 V at ss, -40 °C, L of at least 4 µm.
     - ``vref`` bench, row ``m3_headroom`` at ss; psrr at ss. At 125 °C and 1.62 V, a crossing outside the corners, PSRR fell to 40 to 42 dB. Row ``psrr_hot_low`` has been met since the drain resistors of R3 (sign-off run of this revision on 2026-12-25: 59.0 dB at ss and 61.8 dB at ff; crossing run at commit 550b995: least 56.9 dB at ss, 125 °C, 1.62 V, passives low).
   * - D10
     - A slip that mirrors VREF/R3 gives currents inside every iout window.
     - minor
     - Project row on the PTAT slope.
     - ``tc`` bench, row ``ptat_ratio`` (1.45 to 1.70).
   * - D11
     - Narrow resistor units let the heads' mismatch reach 6.5 mV at VREF, and M2 appears in two ratio terms.
     - minor
     - Units of W 5.73 µm; the VREF sigma budget recomputed to 10.1 mV.
     - ``mismatch`` bench, row vref_sigma.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - 
     - Failing case
     - Severity
     - Fix
     - Test
   * - 1
     - At 125 °C va falls to about 0.57 V, and NMOS loads with 0.3 to 0.43 V of overdrive hold the input pair's drains near 0.8 V, leaving the pair about 0.05 V of VSD. Gain collapses and load mismatch reaches the input multiplied. No bench looked at the OTA when hot.
     - serious
     - The OTA's NMOS loads run in weak to moderate inversion (nfet_01v8_lvt, W 100, L 12), so their gate sits near 0.46 V at ff, 125 °C. The pair VSG at 125 °C is smaller than the case assumed (0.03 to 0.21 V at 25 µA), so strong-inversion loads with less overdrive would not have fitted. The load noise is recovered with 25 µA a side. Measured pair VSD at 125 °C: 235 mV (tt), 307 mV (ss), 164 mV (ff); VREF sigma at 125 °C is 4.5 mV.
     - ``ota_cm`` bench at 125 °C, row ``ota_pair_hot`` (at least 150 mV at every process); row ``vref_sigma_hot`` (30 samples at 125 °C).

Review of the first cut
-----------------------

The first cut's netlists and waveforms were run at 40 crossings (tt, ss, ff, sf and fs, each at -40 and 125 °C, 1.62 and 1.98 V, passives high and low), with slow ramps and supply drops at some of them. Each case below is mended at its cause and kept as a row or a bench.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - 
     - Failing case
     - Severity
     - Fix
     - Test
   * - R1
     - On a 1 ms ramp at tt both self-biased loops stay near zero current until about 0.5 ms after the ramp. startup_ref released once na passed about 0.45 V, inside the wrong state, and startup_core had no isu from the stalled reference.
     - serious
     - startup_ref senses three replicas of ptat_ref's mirror unit on pg into a long series sink and pulls pg down until the branch current passes 92 to 374 nA (all 40 crossings), against about 1.4 µA or more in operation (ss). startup_core senses a replica of an M1 finger on vg.
     - ``startup_slow`` bench, row ``startup_slow`` at every corner with 0 and 10 pF more on vref; crossing run.
   * - R2
     - After a supply drop at sf, -40 °C, 1.62 V, vref stayed at 0.53 V on its load, above the injector's threshold, so the core came back in a wrong state.
     - serious
     - startup_core senses the core's own current (pfet_01v8 W 4 L 10 on vg into a diode); while that is low, an inverter on isu turns the injector on. vref plays no part.
     - ``startup_cycle`` bench, row ``startup_cycle`` (dips to 0 V and 0.8 V, 0 and 10 pF more on vref); row ``startup_mismatch`` (30 samples at ss); row ``core_start_leak`` (injector current into va at most 1 nA); fault ``injector_disabled``.
   * - R3
     - PSRR 39.8 to 43.1 dB at 125 °C and 1.62 V, because M3 keeps 0.40 V of VSD and M1, M2 about 1.2 V.
     - serious
     - Drain resistors RD1 and RD2 (23 units of res_high_po W 1.41 µm each, the resistance of R2) between M1 and va and between M2 and vb put the drains of M1 and M2 at vref's level at every corner. A cascode biased from vref was tried first and rejected (next table).
     - Row ``psrr_hot_low`` at ss and ff; psrr at 125 °C and 1.62 V at tt, sf and fs in the crossing run; ``drain_offset_mv`` printed by the vref bench.
   * - R4
     - At fs and 125 °C the OTA's input pair keeps 71 to 81 mV of VSD, its gain falls to 62 dB and VREF's box coefficient reaches 37 to 41 ppm/°C.
     - serious
     - Bleed sinks take about 25 µA of each 35 µA pair half at tt, so the NMOS loads run at 10 µA with a lower gate voltage. Their gate is a copy of the tail's bias, so they cannot outrun the tail while the bias comes up. The pair keeps at least 179 mV at every hot crossing (crossing run).
     - Row ``ota_pair_hot`` at tt, ss and ff; ota_cm, ota_ac and tc at every crossing.
   * - R5
     - Noise 297.9 nV/√Hz against 300 at tt; the repairs must not raise it.
     - serious
     - The OTA's input noise fell from 15.0 to 11.8 nV/√Hz with more pair current and quieter loads, for 8 µA less supply current in all.
     - Row ``noise`` with each device's share.
   * - R6
     - Bias outputs spread 7.4 % (sigma/mean) over 30 samples at tt.
     - serious
     - ptat_ref's mirror units W 8 L 4 (were W 4 L 2), amplifier pair W 60 L 6 (W 8 L 2), its load W 20 L 10 (W 1 L 2), tail one full unit.
     - Rows ``iout_sigma_0`` to ``iout_sigma_3`` (at most 3 %, 30 samples at tt).
   * - R7
     - The crossings were run by hand only.
     - minor
     - ``make crossings`` runs eleven benches at the 40 crossings and writes ``doc/crossings.rst``.
     - That target, outside CI; each miss is listed in ``signoff/pending``.

Review of the second revision
-----------------------------

The repairs above change the core's topology and the start-up circuits' ports, so the changed plan was checked twice, each time by a reviewer given only the specification and the plan. The first check was of a cascode under M1 and M2 with its gate one NMOS follower VGS below vref.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - 
     - Failing case
     - Severity
     - Fix
     - Test
   * - C1
     - The cascode's VSG and the follower's VGS do not track: the drain level of M1 and M2 against vref spreads 0.28 to 0.34 V between sf and fs at 125 °C and drifts 0.2 V over temperature, and PSRR at 125 °C and 1.62 V falls to 37.6 to 39.0 dB.
     - serious
     - The cascode was dropped for drain resistors equal to R2, whose voltage tracks vref's by construction.
     - psrr at 125 °C and 1.62 V at every process (row ``psrr_hot_low`` and the crossing run); ``drain_offset_mv``.
   * - C2
     - With M1's and M2's drains a few tens of mV above M3's, M1 and M2 enter triode first and the loop holds a second state with vg low and vref near 1.6 V.
     - serious
     - Same fix: the resistors' drop grows with the current exactly as R2's does, so all three mirror devices leave saturation together.
     - Startup rows at every corner and crossing.
   * - C3
     - A model that forces M1's and M2's drains to va and vb gets I3/I1 wrong by 1 to 1.9 % once the drains sit near vref (4.6 to 13 mV at VREF).
     - serious
     - The model's ratio bench must hold M1's and M2's drains at VBE + I·RD. The model is not built yet.
     - Row ``model_agreement``, listed in ``signoff/pending``.
   * - C4
     - The supply-current budget still showed 87 µA against 152.7 µA measured.
     - minor
     - Budget restated from measurement below; each start-up circuit draws under 0.6 µA after release.
     - Row ``idd`` at tt.
   * - C5
     - A short lvt replica leaks up to 1.2 µA at ff, 125 °C, 1.98 V, as much as its operating current.
     - minor
     - The replica and every mirror unit on pg are W 8 L 4.
     - ``startup_slow`` and ``startup_cycle`` at every crossing.

The second check was of the drain resistors.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - 
     - Failing case
     - Severity
     - Fix
     - Test
   * - D1'
     - The model section still forced M1's and M2's drains to va and vb (as C3).
     - serious
     - As C3.
     - Row ``model_agreement``.
   * - D2'
     - Resistors of 88 units of W 5.73 µm place a pole near 5 MHz at the drains of M1 and M2, about 11° of lag at 1 MHz, leaving 46.7° at sf, 125 °C, 1.98 V, passives low.
     - serious
     - The resistors use W 1.41 µm units (23 a side, head-to-body ratio as R2's units), about 15 times less capacitance. The drains need only be within about 50 mV of vref.
     - Row ``pm`` and the loop bench at every crossing.
   * - D3'
     - startup_ref's release window at hot fast-PMOS corners is only 34 times the replica's leakage with L 2 devices.
     - minor
     - Replicas at L 4 (leakage 3.7 nA/µm at fs, 125 °C).
     - ``startup_slow`` and ``startup_cycle`` at every crossing; ``startup_mismatch``.
   * - D4'
     - vg reaches 0.97 to 1.0 V at ff and fs, 125 °C, 1.98 V, the top of the OTA's stated output range.
     - minor
     - None in this revision. The ota_ac bench holds out at 0.55 V, so the OTA's gain with out near 1.0 V is not measured alone; VREF, PSRR and the phase margin at those crossings come from the whole reference.
     - vg_v printed by the vref bench at every crossing; not judged by a row.
   * - D5'
     - Resistor area: the drain resistors add poly area to the core.
     - minor
     - Narrow units add about 800 µm² of poly in all. Placing them is part of the layout.
     - Area printed with the layout.

Review of the drawn core
------------------------

The landed design was cloned afresh and run with an empty HOME, the drawn GDS was read, and held-out start-up and stress cases were run at crossings outside CI. Each case below is mended at its cause, except where the fix column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - 
     - Failing case
     - Severity
     - Fix
     - Test
   * - R8
     - On a machine whose python3 is the distribution's own (Debian, Python 3.13), ``make deps`` stops with "externally-managed-environment", so neither ``make typical`` nor ``make test`` runs.
     - serious
     - The Makefile makes a virtual environment under ``build/venv`` from ``requirements.txt`` with the system python3 and puts it first on PATH for every target. ``.ci/run`` installs the distribution's venv package where ``ensurepip`` or ``venv`` is missing.
     - ``.ci/run`` and ``make typical`` from a clean clone with ``/usr/bin`` first on PATH and an empty HOME (both from clean clones of commit 647ffa9 on 2026-12-25 with the system Python 3.13.5: ``.ci/run`` green in 9 min 19 s with the lanrefbias verdict SIGNOFF OPEN, ota_sink_cascode being its one open row, and bgr_core and ota SIGNOFF PASS, and ``make typical`` passing in 6 min 14 s).
   * - R9
     - The PNP array's collector ring, with the bases tied to it, has no metal path to vss. Magic takes the substrate as one node, so LVS matches.
     - serious
     - A collector grid in li and met1 at every cell edge of the array, the vss pin on the array's ring as the star point, and an 8 µm met2 strap to the resistor field's ring.
     - ``layout/paths.py``, run by ``make layout``, finds all 35 collectors on the vss pin's net and fails when the ring or a path is missing. Design notes, "Substrate ties of the PNP array".
   * - R10
     - va and vb are sensed through about 21 Ω and 8 Ω of metal that carry the branch currents, with single-cut vias at the resistor pads and about 37 Ω of e2 and pads in series with R1 (estimate -1.8 mV at VREF).
     - serious
     - va, vb and vref are sensed by wires of their own from Q1's emitter and the top pads of R1 and R2. Via arrays at every resistor pad, e2 6 µm and e3 1 µm of met3. The shared resistance is 0.33, 0.13 and 0.13 Ω.
     - ``layout/paths.py`` prints each path's series resistance with the layout. Design notes, "Sensing of the ΔVBE loop" and "Metal left over matched devices".
   * - R10'
     - Q3 has three Q2 units among its neighbours, the MIM overhangs four PNP dummies, and met2, met3 and met4 cross R2 and RD bodies.
     - minor
     - A 7 × 5 array with dummies on all eight sides of Q3 and no MIM over it. R2 runs in columns, and no metal above met1 crosses a resistor body. The e2 ring over Q2's emitters and two met3 crossings of mirror fingers stay, with their reasons in the design notes.
     - ``signoff run signoff/bgr_core.toml`` (DRC, LVS, fault ``r1_unit_shorted``) and every extracted row in CI.
   * - R11
     - At fs, 125 °C, 1.62 V, passives high, with 10 pF more on vref, a 10 ns collapse of the supply held 50 µs leaves startup_ref released and VREF at 64 % 20 µs after the return.
     - serious
     - startup_ref senses a replica of a quarter mirror unit against a floor of seven series pfet_01v8 and eight held-off replicas, so the pull-down on pg is engaged by default and lets go only above the mirrors' own leakage. The case gives 7.5e-8 % instead of 61.4 %. Design notes, "PTAT reference start-up after a fast collapse".
     - Row ``startup_collapse`` (10 ns fall, 20 and 100 µs off, 0 and 10 pF more on vref) at every corner and every crossing.
   * - R12
     - Row D9 above still called ``psrr_hot_low`` unmet.
     - minor
     - D9 names the run that closed it.
     - Row ``psrr_hot_low`` at ss and ff.
   * - R13
     - The noise at 10 kHz is 283.9 nV/√Hz at tt but 376.7 at sf and up to 403.3 at the crossings, with Q1's flicker share moving with the MOS corner.
     - serious
     - The cause is written down (design notes, "Noise off typical"): the kit scales the PNP's beta with the n-well sheet resistance of the FET corner. The filtered output of the next revision brings the noise down at every crossing. No change here raises the noise at tt.
     - ``make crossings`` prints the noise at 10 kHz at every crossing; row ``noise`` at tt.

Review of the power-down revision
---------------------------------

The plan's power-down devices, the cascoded bias outputs and the start-up after a fast collapse were checked by a reviewer given only the specification and the changed plan. The reviewer ran short ngspice decks on the kit's models with a behavioural stand-in for ptat_ref's amplifier, which the plan does not describe. The mended startup_ref and the OTA's nodes during en edges were not checked, for the same reason.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - 
     - Failing case
     - Severity
     - Fix
     - Test
   * - P1
     - With the units left about 0.2 V, a W 8 L 1 lvt cascode gets 0.12 V of the 0.32 V stack at 1.3 V held, 1.62 V and 125 °C, and the output moves 3.7 to 5.4 % at every process there, while the three corners pass.
     - medium
     - Each output has a pfet_01v8_lvt cascode of W 40 L 1, in weak inversion at 10 µA, with its gate from a pfet_01v8_lvt diode of W 3 L 20 fed by a copy of the amplifier's tail diode. The worst case found is 1.76 % at fs, 125 °C, 1.62 V, passives low (compliance bench on a copy of its tt deck with the crossing's model files).
     - Row ``iout_compliance`` at every corner, and the ``compliance`` bench at every crossing in the crossing run, which includes 1.62 V and 125 °C at every process.
   * - P2
     - With en low the outputs leak 27 nA (ff) to 61 nA (fs) each at 125 °C and 1.98 V, because the units and the lvt cascode sit at zero VGS. pd_iout is judged at tt only, where the leak is 14 pA.
     - low
     - None in this revision. A standard-threshold cascode or series switch would take headroom from the 0.32 V that compliance leaves at 1.3 V. The datasheet gives the hot leakage.
     - Row ``pd_iout`` at tt; ``pd_iout_na`` printed by the powerdown bench at ff.
   * - P3
     - en has no defined threshold or default, and each block gates its power-down devices from the pin. At ff, 125 °C, 1.98 V with en at 0.85 V the en inverters draw 11 µA and the pull-ups fight the loops; at ss, -40 °C, 1.62 V with en at 0.635 V the reference runs while the vref pull-down sinks 3 µA (VREF about 0.15 V low, estimated).
     - medium
     - None in this revision: en is a plain CMOS input, to be driven rail to rail from the vdd domain and never left floating, as the datasheet's pin table says. A Schmitt buffer that drives every power-down device from one restored signal can come with the drawing of the start-up blocks.
     - Not tested. The enable benches drive en with 10 ns edges from a 1 kΩ source.
   * - P4
     - The cascodes hold the output units near 0.2 V of VSD while the loop's branch units see about 1.1 V, so iout at 27 °C falls by about 5 %, ptat_ratio rises toward 1.65 and bias_line loses its self-cancellation (0.71 to 2.08 % at fs, 125 °C).
     - low
     - The output units are W 8.1 against the branch units' W 8, which brings iout at tt back to 9.8909 µA. ptat_ratio moved from 1.582 to 1.607 and bias_line rose to 0.94 % at tt and 1.60 % at ss (tc and bias benches), inside their rows. Cascoding the branches would restore the cancellation and is left out, to keep ptat_ref's loop and start-up as they are.
     - Rows ``iout_typ``, ``iout``, ``ptat_ratio`` and ``bias_line`` at the corners, and tc and bias at every crossing.

Review of the revised startup_ref
---------------------------------

The revised startup_ref was checked by a reviewer given only the specification and the plan with the new circuit described in it. The reviewer ran block DC sweeps of the floor and the replica at the five processes, and transients of startup_ref with a stand-in for ptat_ref of the reviewer's own making, because the plan gives no sizes for ptat_ref's loop capacitor or amplifier. With that stand-in no case held ptat_ref off or released it early: a 10 ns collapse for 20 µs (ss, -40 °C and fs, 125 °C), a dip to 0.8 V (ss and ff), a 1 µs low pulse on en (ss and sf, -40 °C) and a 1 ms ramp (ss and fs) each recovered within 6 µs. Mismatch, the other crossings and 10 pF more on vref were not run by the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - 
     - Failing case
     - Severity
     - Fix
     - Test
   * - Q1
     - The release point was stated as 5 to 27 % of the loop's current. The floor goes as (vdd minus the threshold)² and the replica current falls when cold, so release is at 33 to 34 % at ff and fs, -40 °C, 1.98 V (169 and 173 nA against twice 0.254 µA) and 7.7 % at sf, -40 °C, 1.62 V, in block DC sweeps.
     - low
     - The device comment gives the reviewer's range. The release stays about 2.9 times below the running current, so the circuit is kept.
     - Rows ``startup``, ``startup_slow``, ``startup_cycle`` and ``startup_collapse`` at every corner, and the start-up benches at every crossing in the crossing run. The release fraction itself is not printed by any bench.
   * - Q2
     - The plan's supply budget says the replica carries about 3 µA for good, against 0.31 µA in the circuit, and leaves out the floor's current, which flows for good once the mirrors hold kick low (88 nA at tt, 222 nA at fs, 125 °C, 1.98 V). The held-off replicas have no VSD while kick is high, so they add nothing in the wrong state.
     - low
     - None in the circuit. The floor and the replica are inside the idd row, which moved from 144.12 to 144.24 µA with this change. The held-off replicas act where it matters: while the mirrors pull kick down from vdd, their leakage grows with kick's VSD and raises the current that the replica must carry before kick falls, which is the case of a stalled loop with pg a few tens of millivolts under vdd when hot.
     - Row ``idd`` at tt. Design notes, "PTAT reference start-up after a fast collapse".
   * - Q3
     - The plan said only wire capacitance sits on rd and kick. rd carries about 0.1 pF of nfet gate and kick a gate of 4 µm² and seventeen drains. The floor also has no current until vdd passes about 1.1 to 1.3 V, so at ss and sf, -40 °C, on a 10 µs ramp to 1.62 V with the loop held off, the pull-down reaches 1 µA only at 10.97 µs, 3.6 µs later than a start at 1.2 V would.
     - low
     - The design notes now say that no capacitor is placed on rd or kick and give the gate load. The start-up rows are met with the real ptat_ref at ss (``startup`` 1.5e-5 % on VREF and 8.2e-7 % on the outputs).
     - Rows ``startup`` and ``bias_startup`` at every corner and the start-up benches at every crossing.

Review of the core start-up clamps
----------------------------------

The input clamps of startup_core were checked by a fresh reviewer given only the specification and the plan with the clamps and the failure they mend described in it. The reviewer built a reduced testbench with the kit's devices for the core, the OTA's input pair and the clamps, and stand-ins for ptat_ref, the injector, Cc and the rest of the OTA, with the power-down state set by initial conditions. Without the clamps it reproduced the failure (VREF within 1 % 25.7 µs after en at fs, 125 °C, 1.98 V), and with them 8.5 µs. It found the clamps off in operation at every corner (a channel leakage of a few pA and a source junction leakage of about 21 pA at ff, 125 °C), a 16 mV offset between the two clamps worth less than 0.4 µs, and the injector still needed for the start after en. The supply cases were reasoned through but not simulated with the clamps.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - 
     - Failing case
     - Severity
     - Fix
     - Test
   * - C1
     - The clamps limit the charge dump but do not remove its cause. With en low the OTA's tail still drifts to about 1.9 V, and va and vb still fall to about -0.72 and -0.82 V at 125 °C before na comes up.
     - medium
     - Not in this revision. The fix at the cause is an en-gated NMOS that holds the OTA's tail, and with it the pair's n-well, at vss while en is low. The tail is inside the drawn OTA, so the switch goes in with the OTA's redesign at its budget, where the clamps can be dropped again.
     - Rows ``en_startup`` and ``en_pulse`` at every corner after 2 ms with en low, and the enable benches at every crossing in the crossing run. The least va is not printed by any bench.
   * - C2
     - While va or vb is below about -0.4 V, each clamp's n+ source is forward-biased and puts about 3 pC of electrons into the substrate near the core and the OTA (reduced testbench, fs, 125 °C). ngspice models no substrate minority carriers, so no row can see it.
     - medium
     - None in the circuit. When startup_core is drawn, the clamps go inside an n-well guard ring tied to vdd and away from the OTA pair and the PNP array. The fix of C1 removes the injection.
     - None by simulation. To be checked by inspection of startup_core's drawing.
   * - C3
     - The start after en now waits for ptat_ref to bring na up. In the reduced testbench each µs of delay in na adds about 1 µs, and na arriving 15 µs after en at sf, 125 °C leaves 1.2 µs of the 20 µs.
     - low
     - None. With the real ptat_ref the bias outputs come within 1 % 2.5 to 4.0 µs after en at the three corners (enable bench), and ptat_ref's start is judged by the same row.
     - Row ``en_startup`` at every corner, and the enable bench at every crossing, sf at 125 °C and 1.62 V included.
   * - C4
     - The clamps' gates load na, an input of ptat_ref's amplifier, and kick it down (0.246 to 0.200 V with 0.3 pF assumed on na) while startup_ref pulls pg down. The ptat_block bench runs ptat_ref without the clamps.
     - low
     - None. The whole-reference benches hold the clamps on na with the real ptat_ref.
     - Rows ``en_startup``, ``en_pulse``, ``startup`` and ``startup_collapse`` at every corner and the same benches at every crossing. The ptat_block bench still leaves the clamps out.

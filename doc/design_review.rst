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
     - ``vref`` bench, row ``m3_headroom`` at ss; psrr at ss. At 125 °C and 1.62 V, a crossing outside the corners, PSRR falls to 40 to 42 dB (row ``psrr_hot_low``, listed as unmet).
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

lanrefbias datasheet
====================

lanrefbias is a bandgap voltage and PTAT current reference for SKY130 (sky130A). It supplies a reference voltage of about 1.22 V (VREF) to the LDOs of an application processor and four PTAT bias currents of 10 µA at 27 °C to its PLL charge pumps and thermal sensors. It runs from a 1.62 to 1.98 V supply over -40 to 125 °C. Its headline figure is the VREF noise density at 10 kHz, which is 283.9 nV/√Hz at typical against a limit of 300 nV/√Hz. There is no trim, and every figure below is before trim.

VREF comes from a three-PMOS bandgap core (``bgr_core``) with an emitter ratio of 8 and 10 µA in each branch. Its error amplifier (``ota``) is a symmetrical cascode OTA with a pfet_01v8_lvt input pair in deep weak inversion. A separate amplifier-forced ΔVBE/R reference (``ptat_ref``) biases the OTA and drives the four bias outputs through pfet_01v8_lvt mirrors. Each self-biased loop has its own start-up circuit (``startup_ref`` and ``startup_core``). Every block is built from the PDK's devices only.

::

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

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 10 12 38 40

   * - Pin
     - Direction
     - Description
     - Condition
   * - ``vdd``
     - supply
     - Supply of every block. The bias output currents are drawn from it as well.
     - 1.62 to 1.98 V.
   * - ``vss``
     - ground
     - Ground of every block, the body of every NMOS and resistor, and the collector of every PNP.
     - Must be the substrate potential, because the PNP collectors are the p-substrate.
   * - ``en``
     - input
     - Enable, a 1.8 V CMOS input. High runs the reference. Low turns every branch off, pulls ``vref`` to ``vss`` and leaves ``iout0`` to ``iout3`` at high impedance.
     - Must be driven rail to rail by a CMOS output of the ``vdd`` domain, with edges of 1 µs or less, and never left floating. Tie it to ``vdd`` where power-down is not used. The input has no hysteresis, and between the rails its inverters draw crossbar current.
   * - ``vref``
     - output
     - Reference voltage, 1.2236 V at typical. Pulled to ``vss`` with ``en`` low.
     - Drives MOS gates only. Its DC source resistance is 49.0 kΩ at tt, so a DC load needs a buffer (see The vref load).
   * - ``iout0``
     - output
     - PTAT bias current sourced from ``vdd``, 9.89 µA at typical. High impedance with ``en`` low.
     - Must flow into a load that holds the pin between 0 and 1.3 V (see Bias outputs) and does not hold it above ``vdd`` while the supply comes up.
   * - ``iout1``
     - output
     - As ``iout0``.
     - As ``iout0``.
   * - ``iout2``
     - output
     - As ``iout0``.
     - As ``iout0``.
   * - ``iout3``
     - output
     - As ``iout0``.
     - As ``iout0``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Supply ``vdd``
     - 1.62 to 1.98 V, 1.8 V typical. The testbenches feed it through 1 Ω.
   * - Temperature
     - -40 to 125 °C, 27 °C typical.
   * - Process
     - tt, ss and ff at sign-off. The crossing run adds sf and fs.
   * - Supply ramps simulated
     - 10 µs and 1 ms from 0 V. Drops to 0 V and to 0.8 V for 100 µs, returning in 10 µs. Collapses to 0 V in 10 ns, held 20 or 100 µs, returning in 10 µs.
   * - ``en`` edges simulated
     - 10 ns edges from a 1 kΩ source: a rise with the supply steady, a 1 µs low pulse, and a fall held 2 ms.
   * - Bias output voltage
     - Each output is held at 1.2 V by its load in every row but one. In the start-up and supply-current testbenches the hold is 1.2 V scaled by ``vdd`` over its final value, so that no output is driven above ``vdd`` while the supply ramps. The ``compliance`` testbench sweeps each output from 0 to 1.3 V.
   * - Bias output load
     - Every testbench loads all four outputs. An open output was not simulated.
   * - ``vref`` load
     - The gate of a pfet_01v8 of W 20 µm and L 1 µm (source, drain and body on ``vdd``) and a MIM capacitor of 22 × 22 µm to ``vss``, about 0.97 pF at the 2 fF/µm² of the core's own MIM units. The 1 ms ramp, supply-drop, collapse and ``en`` testbenches also run with a 70 × 70 µm MIM more (about 9.8 pF), the largest extra load simulated. No DC load.

The sign-off corners are these:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - ``vdd``
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 °C
     - typical
   * - ss
     - ss
     - 1.62 V
     - -40 °C
     - high
   * - ff
     - ff
     - 1.98 V
     - 125 °C
     - low

The crossing run adds the 40 combinations of process (tt, ss, ff, sf and fs), temperature (-40 and 125 °C), supply (1.62 and 1.98 V) and passives (high and low). A crossing is written as process, temperature, supply and passives, for example sf, -40 °C, 1.62 V, high.

Electrical characteristics
--------------------------

The figures come from the runs below. Each is a run of ``signoff``, which judges every figure against its row.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - Contents
   * - sign-off
     - One ``signoff run signoff/lanrefbias.toml`` on 2026-12-25 with the circuits, testbenches and layouts of commit 0972d81, and ``signoff run signoff/bgr_core.toml`` and ``signoff run signoff/ota.toml`` on 2026-12-25 at commit 7197e2d, whose layouts and the circuits of ``bgr_core`` and ``ota`` are the same (both SIGNOFF PASS). ``bgr_core`` and ``ota`` are simulated from the netlists that Magic extracts from their layouts (capacitance only), and ``ptat_ref``, ``startup_ref`` and ``startup_core`` are schematics.
   * - crossing
     - ``make crossings`` on 2026-12-25, the shortest testbenches at the 40 crossings with ``bgr_core`` and ``ota`` extracted, on the circuits and layouts of the sign-off run (report generated from the crossings' run at commit 550b995, whose circuits are those of the sign-off run).
   * - model
     - ``make datasheet`` on 2026-12-25 at commit 90af135, whose circuits and layouts are those of the sign-off run: the ``model`` bench at tt, ss and ff (``signoff sim signoff/lanrefbias.toml model``), whose block simulations and transistor sweep use ``bgr_core`` and ``ota`` extracted. The same run made the curves under Typical curves.

Source names the netlist. "Extracted core" means ``bgr_core`` and ``ota`` extracted with the other blocks as schematics, "extracted OTA" and "extracted bgr_core" mean that block alone as extracted, and "schematic" means every block in the testbench as a schematic. ``signoff`` labels every figure of the whole reference "on the schematic", because three of its blocks are not drawn yet. Every row is judged with ``en`` high, except the three rows of ``en`` low. For a row with a window the worst figure is the one nearest either end. The ``psrr`` testbench sweeps from 1 Hz, which stands for the specification's DC. A row from the crossing run gives the least figure over the crossings that the row is read at. Those crossings include the ss corner and the ff corner, but not tt at 27 °C. A stretch row is printed and gates nothing. The rows ``pd_idd``, ``pd_idd_hot``, ``pd_iout``, ``en_startup``, ``en_pulse``, ``startup_collapse`` and ``iout_compliance`` are the project's own.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 14 10 10 16

   * - Characteristic (row)
     - Limit
     - Worst
     - Corner
     - Source
     - Run
     - Status
   * - VREF at typical, V (``vref_typ``)
     - 1.14 to 1.26
     - 1.2236
     - tt
     - extracted core
     - sign-off
     - met
   * - VREF, V (``vref``)
     - 1.10 to 1.30
     - 1.2236
     - tt
     - extracted core
     - sign-off
     - met
   * - Each bias output at typical, held at 1.2 V, µA (``iout_typ``)
     - 8.5 to 11.5
     - 9.89
     - tt
     - extracted core
     - sign-off
     - met
   * - Each bias output, held at 1.2 V, µA (``iout``)
     - 5.5 to 18
     - 6.90
     - ss
     - extracted core
     - sign-off
     - met
   * - VREF temperature coefficient, box method, -40 to 125 °C, R2/R1 fixed, ppm/°C (``tc``)
     - at most 50
     - 20.9
     - ss
     - extracted core
     - sign-off
     - met
   * - The same, stretch (``tc_stretch``)
     - at most 30
     - 20.9
     - ss
     - extracted core
     - sign-off
     - met
   * - PSRR at ``vref``, worst from 1 Hz to 10 kHz, dB (``psrr``)
     - at least 45
     - 59.1
     - ss
     - extracted core
     - sign-off
     - met
   * - VREF noise density at 10 kHz, .noise estimate, nV/√Hz (``noise``)
     - at most 300
     - 283.9
     - tt
     - extracted core
     - sign-off
     - met
   * - The same, stretch (``noise_stretch``)
     - at most 200
     - 283.9
     - tt
     - extracted core
     - sign-off
     - unmet (stretch)
   * - VREF sigma, 30 fixed-seed mismatch samples at 27 °C, mV (``vref_sigma``)
     - at most 16
     - 3.71
     - tt
     - extracted core
     - sign-off
     - met
   * - VREF sigma, 30 fixed-seed mismatch samples at 125 °C, mV (``vref_sigma_hot``)
     - at most 16
     - 3.80
     - tt, 125 °C
     - extracted core
     - sign-off
     - met
   * - VREF sigma, 1,000 mismatch samples at the corner's temperature, model estimate, mV
     - none
     - 3.81 (3.77 at tt)
     - ff
     - model
     - model
     - estimate
   * - Sigma/mean of each bias output, 30 fixed-seed mismatch samples at 27 °C, % (``iout_sigma_0`` to ``iout_sigma_3``)
     - at most 3
     - 2.38
     - tt
     - extracted core
     - sign-off
     - met
   * - Change of each bias output held at 1.2 V over 1.62 to 1.98 V, % (``bias_line``)
     - at most 3
     - 1.60
     - ss
     - extracted core
     - sign-off
     - met
   * - Largest change of each bias output held from 0.4 to 1.3 V against its value at 1.2 V, % (``iout_compliance``)
     - at most 3
     - 0.21
     - ss
     - extracted core
     - sign-off
     - met
   * - iout(125 °C)/iout(-40 °C) of each bias output (``ptat_ratio``)
     - 1.45 to 1.70
     - 1.608
     - ff
     - extracted core
     - sign-off
     - met
   * - Supply current, bias outputs excluded, µA (``idd``)
     - at most 160
     - 144.2
     - tt
     - extracted core
     - sign-off
     - met
   * - Supply current with ``en`` low, averaged 1.9 to 2 ms after ``en`` falls, µA (``pd_idd``)
     - at most 0.1
     - 0.0052
     - tt
     - extracted core
     - sign-off
     - met
   * - The same at ff, where leakage is largest, µA (``pd_idd_hot``)
     - at most 2
     - 1.82
     - ff
     - extracted core
     - sign-off
     - met
   * - Each bias output held at 1.2 V with ``en`` low, nA (``pd_iout``)
     - at most 1
     - 0.028
     - tt
     - extracted core
     - sign-off
     - met
   * - Loop-gain phase margin, core loop and reference loop, ° (``pm``)
     - at least 45
     - 49.2 (core), 68.2 (reference)
     - ff (core), ss (reference)
     - extracted core
     - sign-off
     - met
   * - Largest gap between the model's VREF over temperature and the transistor sweep, -40 to 125 °C, mV (``model_agreement``)
     - at most 1.5 at every corner
     - 0.0121 (ss 0.0093, ff 0.0093)
     - tt
     - model and extracted core
     - sign-off
     - met
   * - VREF noise from 0.1 to 10 Hz at the corner's temperature, model estimate from .noise densities, µV peak-to-peak and µV rms
     - none
     - 308 p-p, 46.6 rms (tt 307 p-p, 46.5 rms)
     - ff
     - model
     - model
     - estimate
   * - VREF error 20 µs after a 10 µs supply ramp, % (``startup``)
     - at most 1
     - 1.1e-5
     - ss
     - extracted core
     - sign-off
     - met
   * - Each bias output's error 20 µs after a 10 µs supply ramp, % (``bias_startup``)
     - at most 1
     - 2.7e-5
     - ff
     - extracted core
     - sign-off
     - met
   * - VREF and each bias output 200 µs after a 1 ms supply ramp, with 0 and 10 pF more on ``vref``, % (``startup_slow``)
     - at most 1
     - 2.7e-5
     - ff
     - extracted core
     - sign-off
     - met
   * - VREF and each bias output 20 µs after the supply returns in 10 µs from 100 µs at 0 V or 0.8 V, with 0 and 10 pF more on ``vref``, % (``startup_cycle``)
     - at most 1
     - 6.5e-8
     - ss
     - extracted core
     - sign-off
     - met
   * - The same after a collapse to 0 V in 10 ns for 20 or 100 µs, % (``startup_collapse``)
     - at most 1
     - 6.7e-8
     - ss
     - extracted core
     - sign-off
     - met
   * - VREF and each bias output 20 µs after ``en`` rises from 2 ms low with the supply steady, with 0 and 10 pF more on ``vref``, % (``en_startup``)
     - at most 1
     - 2.7e-5
     - ff
     - extracted core
     - sign-off
     - met
   * - VREF and each bias output 20 µs after a 1 µs low pulse on ``en``, with 0 and 10 pF more on ``vref``, % (``en_pulse``)
     - at most 1
     - 1.1e-5
     - ss
     - extracted core
     - sign-off
     - met
   * - VREF error 20 µs after a 10 µs supply ramp, worst of 30 fixed-seed mismatch samples, % (``startup_mismatch``)
     - at most 1
     - 3.9e-5
     - ss
     - extracted core
     - sign-off
     - met
   * - Least supply current during the 10 µs ramp, µA (``startup_supply_current``)
     - at least 0
     - 0.533
     - ff, -40 °C, 1.62 V, low
     - extracted core
     - crossing
     - met
   * - Current from the core start-up circuit into ``va`` in operation, nA (``core_start_leak``)
     - at most 1
     - 0.013
     - ff
     - extracted core
     - sign-off
     - met
   * - PSRR at 125 °C and 1.62 V, worst from 1 Hz to 10 kHz, dB (``psrr_hot_low``)
     - at least 45
     - 59.0
     - ss, 125 °C, 1.62 V
     - extracted core
     - sign-off
     - met
   * - VSD - 2 VSDsat of M3, mV (``m3_headroom``)
     - at least 0
     - 209.4
     - ss
     - extracted core
     - sign-off
     - met
   * - OTA tail VSD - VSDsat with the inputs at a PNP's VBE at 10 µA, mV (``ota_cm_margin``)
     - at least 0
     - 30.05
     - sf, -40 °C, 1.62 V, high
     - extracted OTA
     - crossing
     - met
   * - Least VSD of the OTA input pair at 125 °C, mV (``ota_pair_hot``)
     - at least 150
     - 283
     - ff
     - extracted OTA
     - sign-off
     - met
   * - Least VDS - VDSsat of the OTA output devices with the output at 0.25 V and 1.0 V, mV (``ota_swing``)
     - at least 0
     - 34.4
     - ss
     - extracted OTA
     - sign-off
     - met
   * - Least VDS - VDSsat of the OTA's cascoded sink with the output at 0.25 V and 1.0 V, mV (``ota_sink_cascode``)
     - at least 100
     - 34.4
     - ss
     - extracted OTA
     - sign-off
     - unmet
   * - Least VDS - VDSsat of the PTAT reference's devices at -40 °C and 1.62 V, mV (``ptat_headroom``)
     - at least 0
     - -9.5 (50.3 at the corners)
     - fs, -40 °C, 1.62 V, low
     - schematic
     - crossing
     - met at the corners, missed at one crossing (pending)
   * - OTA input-referred noise at 10 kHz, nV/√Hz (``ota_noise``)
     - at most 18
     - 11.35
     - tt
     - extracted OTA
     - sign-off
     - met
   * - OTA open-loop DC gain, stretch, dB (``ota_gain``)
     - at least 70
     - 85.8
     - fs, 125 °C, 1.98 V, low
     - extracted OTA
     - crossing
     - met
   * - Branch current of the drawn core with its loop closed by the testbench, µA (``core_current``)
     - 5.5 to 18
     - 7.13
     - ss
     - extracted bgr_core
     - sign-off
     - met
   * - Bounding box of the drawn ``bgr_core``, µm² (``core_area``)
     - none (reported)
     - 29,488
     - none
     - layout
     - sign-off
     - reported
   * - Bounding box of the drawn ``ota``, µm² (``ota_area``)
     - none (reported)
     - 18,740
     - none
     - layout
     - sign-off
     - reported

The supply current row excludes the bias outputs. With the four outputs at 9.89 µA each, the whole supply current at tt is 144.2 + 4 × 9.89 = 183.8 µA (computed from the two rows).

Two rows are unmet and listed as pending, and a third is missed at one crossing:

- ``noise_stretch`` reads 283.9 nV/√Hz against 200. The flicker noise of Q1, a single PNP unit at 10 µA, alone gives about 165 nV/√Hz, so the stretch figure is out of reach without a larger Q1.
- ``ota_sink_cascode`` reads 34.4 mV (32.7 mV on the schematic) against 100 mV with the OTA output at 0.25 V at ss. The two sink devices share 0.25 V. An uncascoded long-channel sink would hold the OTA gain near 60 dB and cost about 5 dB of PSRR, so the cascode stays. In the closed loop the core gate ``vg`` sits at 0.374 V at ss (vref testbench at ss, commit fd2fba8), above the 0.25 V of this row.
- ``ptat_headroom`` reads -9.5 mV at fs, -40 °C, 1.62 V, passives low (crossing run), against 50.3 mV or more at the corners. The output cascodes reach the edge of saturation there while the output units keep 199 mV. The output still stays within 0.58 % from 0.4 to 1.3 V at that crossing.

The model
~~~~~~~~~

The model (``model/``, numpy and scipy) computes VREF(T) = VBE3(I3, T) + (I3/I2)·(R2/R1)·(ΔVBE(T) + Vos(T)), with the loop's balance I2·R1 = ΔVBE + Vos. Its parameters come from block simulations at the same corner, and it takes its unit counts and device sizes from the netlist that it simulates. The run named model gives, at tt:

- ΔVBE = 54.888 mV, of which 53.785 mV is VT ln 8, 0.009 mV the base currents and 1.094 mV the PNPs' series resistance; the branch current is 10.214 µA.
- An OTA offset of -14.9 µV and an I3/I2 of 1 - 240 ppm at the drains' own voltages.
- VREF = 1.223618 V at 27 °C. Against the transistor sweep from -40 to 125 °C in 5 °C steps, the largest gap is 0.0123 mV at tt, 0.0098 mV at ss and 0.0093 mV at ff. On an earlier run at two crossings, sf, -40 °C, 1.62 V, high and fs, 125 °C, 1.98 V, low, it was 0.0122 and 0.0103 mV (``signoff sim`` of the model bench on a copy of that crossing run's configuration, 2026-12-25, commit ee09703, before this revision's power-down devices and bias output cascodes).

Its mismatch estimate draws 1,000 samples (seed 20261225) of each device's step from the kit's mismatch coefficients: a threshold step for every MOSFET, IS and β steps for every PNP unit, and head and body steps for every resistor unit. The OTA's offset moves by its simulated sensitivity to each device's threshold, the mirror's ratios by gm/ID, and the core's equations are solved again for each sample. At tt and 27 °C the spread is 3.77 mV, of which the OTA gives 3.22 mV, the mirror 1.72 mV, the PNPs 0.69 mV and the resistors 0.71 mV (each source alone). The 30 transistor samples of the ``mismatch`` testbench give 3.71 mV. For 30 samples the 95 % interval of the sigma is 0.80 to 1.34 times the figure, 2.97 to 4.97 mV, so the two agree within the transistor run's sampling error. The model leaves out the mismatch of ``ptat_ref`` and of the start-up circuits.

Its noise estimate adds, as independent sources, the OTA's input noise, the voltage noise of each core leg at its current (Q1; R1 with Q2; R2 with Q3) and the drain current noise of M1, M2 and M3, each simulated alone with .noise and carried to ``vref`` by its small-signal gain. At tt it gives 284.4 nV/√Hz at 10 kHz against 283.9 nV/√Hz from the whole reference's .noise (the noise curve below shows both). Integrated from 0.1 to 10 Hz, it gives 46.5 µV rms, which is 307 µV peak-to-peak taken as 6.6 times the rms. These figures are .noise estimates: ngspice's flicker noise models below 1 Hz were not checked against measurements.

Typical curves
--------------

Every curve comes from the run named model (``make datasheet`` on 2026-12-25 at commit 90af135), whose benches simulate ``bgr_core`` and ``ota`` extracted and the other blocks as schematics; each image names its runs at its foot.

.. figure:: datasheet_vref_temperature.png
   :alt: VREF over temperature at tt, ss and ff with the model curve

   VREF from -40 to 125 °C at tt, ss and ff from the ``tc`` testbench with ``bgr_core`` and ``ota`` extracted, with the model's curve as circles every 15 °C (model estimate).

.. figure:: datasheet_psrr.png
   :alt: PSRR at vref over frequency

   Supply rejection at ``vref`` over frequency from the ``psrr`` testbench with ``bgr_core`` and ``ota`` extracted.

.. figure:: datasheet_noise.png
   :alt: VREF noise density from 1 Hz to 100 kHz

   VREF noise density from 1 Hz to 100 kHz at tt, a .noise estimate with ``bgr_core`` and ``ota`` extracted and the testbench load on ``vref``, with the model's estimate from the blocks' own densities dashed.

.. figure:: datasheet_startup.png
   :alt: VREF and a bias output during a supply ramp

   ``vdd``, VREF and ``iout0`` over a 10 µs supply ramp at tt, from the ``startup`` testbench with ``bgr_core`` and ``ota`` extracted.

.. figure:: datasheet_bias_temperature.png
   :alt: Bias output current over temperature

   Bias output current held at 1.2 V from -40 to 125 °C from the ``tc`` testbench with ``bgr_core`` and ``ota`` extracted.

.. figure:: datasheet_vref_histogram.png
   :alt: Histogram of VREF over mismatch samples

   VREF at tt and 27 °C over the model's 1,000 mismatch samples (a model estimate, sigma 3.77 mV), with the 30 transistor samples of the ``mismatch`` testbench (sigma 3.71 mV).

Application notes
-----------------

The vref load
~~~~~~~~~~~~~

``vref`` is the top of the core's output branch. M3 copies the loop's branch current into R2 and Q3, and the loop itself senses ``va`` and ``vb`` only, so ``vref`` is outside the loop. Its source resistance is therefore R2 plus the emitter resistance of Q3, with M3 nearly an ideal current source. The ``vref`` testbench drives a 1 A AC current into ``vref`` at 1 Hz with the loads of the fixture and reads 48.98 kΩ at tt, 54.05 kΩ at ss and 44.30 kΩ at ff (sign-off run). It follows R2, which is 88 res_high_po units (47.3 kΩ at tt from the model bench's unit simulations), and Q3's VT/I of 2.5 kΩ at 10.21 µA.

A DC current drawn from ``vref`` lowers VREF by the load current times this resistance, and a current pushed in raises it by the same amount. Leakage acts in the same way. The table uses the 49.0 kΩ of tt.

.. list-table::
   :header-rows: 1

   * - DC load or leakage
     - Change of VREF (computed)
   * - 20 nA
     - 1.0 mV
   * - 100 nA
     - 4.9 mV, about the 30-sample VREF sigma
   * - 250 nA
     - 12.2 mV, about 1 % of VREF
   * - 1 µA
     - 49 mV

A leakage that grows with temperature also bends VREF over temperature, and the temperature coefficient above holds only with no DC load. ``vref`` must therefore drive MOS gates only, and any DC load, a resistive divider for example, needs a buffer between ``vref`` and the load.

The phase margins in the table come from the ``loop`` testbench with the fixture's load on ``vref`` (the pfet_01v8 gate of W 20 µm and L 1 µm and about 0.97 pF of MIM). Because ``vref`` is outside the core loop, a larger capacitor on ``vref`` reaches the loop only through M3's gate-drain capacitance. The loop was not simulated with more capacitance on ``vref``. The 1 ms ramp, supply-drop, collapse and ``en`` testbenches ran with about 9.8 pF more and met their rows.

Start-up
~~~~~~~~

Both loops of the reference can hold a state with no current, so each has a start-up circuit that stays connected and lets go once its loop runs.

``startup_ref`` senses ``ptat_ref``'s own current with one replica of a quarter of a mirror unit (pfet_01v8_lvt, W 2 µm, L 4 µm) on ``pg`` into an nfet diode, and two copies of that diode pull a node down against a floor of seven long pfet_01v8 in series (about 88 nA at tt) and the leakage of eight replicas held off. While the replica carries less than the floor, which is 8 to 34 % of its running current of about 0.3 µA over the crossings, a pull-down on ``pg`` draws 4 to 16 µA with ``pg`` at ``vdd``. A stalled loop is therefore pulled on by default, and no capacitor holds the decision through a supply collapse. With ``en`` low a series switch opens the pull-down.

``startup_core`` senses the core's own current with a pfet_01v8 of W 4 µm and L 10 µm on ``vg``, a tenth of an M1 finger, into a diode. While the core is off, the 1 µA that ``ptat_ref`` sends into ``isu`` stands high, and an inverter on ``isu`` turns on an injector that steers this current into ``va``. Once the core carries 2 to 4 µA, a sink at eight times the sensed current takes all of ``isu``, and the inverter turns the injector off. In operation the injector leaks at most 0.013 nA into ``va`` (``core_start_leak`` row). ``startup_core`` does not sense ``vref``, so a charge held on the ``vref`` capacitor through a supply drop cannot keep the injector off. Two equal clamps from ``vdd``, with their gates on ``ptat_ref``'s VBE at ``na``, lift ``va`` and ``vb`` back to one threshold under it when ``en``'s rise drags them below ground. With ``en`` low the OTA's tail drifts up by leakage, and its input pair's channel charge would otherwise hold both nodes near -1 V for up to 30 µs (fs, 125 °C). In operation the clamps are off. After release ``startup_ref`` draws about 0.4 µA at tt and ``startup_core`` less than 0.6 µA.

The testbenches start the reference from a supply ramp, after supply drops and collapses and from ``en``, with every final value taken from an operating point at the final supply, so a loop that stays in a wrong state reads as a large error. Each reads the error at a fixed time. The ``enable`` testbench also prints the start-up time from ``en``'s rise.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Case
     - Worst error, %
     - Corner
     - Run
   * - 10 µs ramp, VREF 20 µs after the ramp
     - 1.1e-5
     - ss
     - sign-off
   * - 10 µs ramp, each bias output 20 µs after the ramp
     - 2.7e-5
     - ff
     - sign-off
   * - 10 µs ramp, VREF, 30 mismatch samples at ss
     - 3.9e-5
     - ss
     - sign-off
   * - 1 ms ramp, VREF and bias outputs 200 µs after the ramp, 0 and 9.8 pF more on ``vref``
     - 2.7e-5
     - ff
     - sign-off
   * - 100 µs at 0 V or 0.8 V, back in 10 µs, VREF and bias outputs 20 µs later, 0 and 9.8 pF more on ``vref``
     - 6.5e-8
     - ss
     - sign-off
   * - Collapse to 0 V in 10 ns, 20 or 100 µs off, back in 10 µs, VREF and bias outputs 20 µs later, 0 and 9.8 pF more on ``vref``
     - 6.7e-8
     - ss
     - sign-off
   * - ``en`` rises after 2 ms low with the supply steady, VREF and bias outputs 20 µs later, 0 and 9.8 pF more on ``vref``
     - 2.7e-5
     - ff
     - sign-off
   * - ``en`` low for 1 µs, VREF and bias outputs 20 µs after it returns, 0 and 9.8 pF more on ``vref``
     - 1.1e-5
     - ss
     - sign-off
   * - Every case above except the mismatch samples, at the 40 crossings
     - 1.7e-4
     - fs, 125 °C, 1.98 V, high (VREF after ``en`` rises)
     - crossing

VREF and the bias outputs are therefore within 1.7e-4 % of their final values at the time each row reads them (20 µs after a 10 µs ramp, a drop, a collapse or ``en``, 200 µs after a 1 ms ramp), in every case that was simulated. Other ramp times and drop depths were not simulated. The supply current never goes negative during the 10 µs ramp (least 0.533 µA over the crossings), so no output drives current back into ``vdd`` while the bias output loads follow the supply.

The start-up time from ``en``'s rise, after 2 ms low, to the last point outside 1 % of the final value is given below (sign-off run).

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF
     - VREF, 9.8 pF more on ``vref``
     - Each bias output
   * - tt
     - 2.84 µs
     - 4.16 µs
     - 2.49 µs
   * - ss
     - 4.67 µs
     - 6.21 µs
     - 3.96 µs
   * - ff
     - 5.11 µs
     - 5.48 µs
     - 2.94 µs

VREF follows the bias outputs, because the core starts only once ``ptat_ref`` biases the OTA and ``startup_core``.

A bias output load that holds its pin at 1.2 V while ``vdd`` is still below 1.2 V forward-biases the output drain junction. Such a load must follow the supply up, as the testbenches' loads do.

A filter capacitor on ``vref`` slows its final approach (see Noise filtering). The table there gives the 1 % settling time of the ``vref`` node for each capacitance, which adds to the core's own start-up.

Power-down
~~~~~~~~~~

With ``en`` low, ``pg`` goes to ``vdd`` in ``ptat_ref``, which takes the OTA's bias with it, ``vg`` goes to ``vdd`` in the core, the start-up circuits' pull-down and injector are switched off, ``vref`` is pulled to ``vss``, and the bias outputs float. The inner nodes that lose their bias relax by leakage, so the supply current falls over the first milliseconds. The ``powerdown`` testbench averages it from 1.9 to 2 ms after ``en`` falls.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - tt
     - ff (125 °C, 1.98 V)
     - Limit
   * - Supply current with ``en`` low (``pd_idd``, ``pd_idd_hot``)
     - 0.0052 µA
     - 1.82 µA
     - 0.1 µA at tt, 2 µA at ff
   * - Each bias output held at 1.2 V with ``en`` low (``pd_iout``)
     - 0.028 nA
     - 46.3 nA
     - 1 nA at tt

Both are from the sign-off run. At ff the output units and their lvt cascodes leak at zero VGS. The ``pd_iout`` row bounds the output leakage at tt only, and a consumer that must see no current with ``en`` low when hot needs its own switch. Of the supply current at ff, about 1.5 µA leaks through the OTA's tail and bleed devices (design notes, "Power-down current of the unbiased nodes").

``en`` has no hysteresis and no pull-up or pull-down. It must be driven rail to rail (see Pins).

Bias outputs
~~~~~~~~~~~~

Each bias output is a pfet_01v8_lvt mirror of ten units under a pfet_01v8_lvt cascode, so its current hardly depends on the voltage at which its load holds it. The ``compliance`` testbench holds one output at a time from 0 to 1.3 V in 50 mV steps (5 mV steps near a 3 % edge) against its value at 1.2 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range within 3 % of the 1.2 V value
     - Largest change from 0.4 to 1.3 V
   * - tt
     - 0 to 1.3 V
     - 0.095 %
   * - ss
     - 0 to 1.3 V
     - 0.21 %
   * - ff
     - 0 to 1.3 V
     - 0.056 %

These are from the sign-off run. Over the 40 crossings the largest change from 0.4 to 1.3 V is 1.76 % at fs, 125 °C, 1.62 V, low (crossing run), where the cascode is in triode at 1.2 V held. Above 1.3 V the output was not simulated. The outputs' change over the supply range is in the characteristics (``bias_line``).

Noise filtering
~~~~~~~~~~~~~~~

A capacitor C from ``vref`` to ``vss`` forms a low-pass filter with the output resistance, with its corner at 1/(2π × 48.98 kΩ × C), the source resistance at tt. To first order every noise source of the reference reaches ``vref`` as a current into this node through M3, R2 or Q3, so the pole filters all of them. Noise on ``vg`` also couples to ``vref`` through M3's gate-drain capacitance, which this estimate leaves out. The table below is computed, not simulated. The 10 kHz density scales the 283.9 nV/√Hz of the ``noise`` row (tt) by the single pole. The settling time is that of C charged from 0 V by M3's 10.21 µA against R2 and Q3 (Q3 taken as an ideal diode) to within 1 % of 1.2236 V, about 0.26 µs a picofarad. The MIM area assumes 2 fF/µm².

.. list-table::
   :header-rows: 1

   * - C
     - Corner frequency
     - Noise at 10 kHz, nV/√Hz
     - 1 % settling of vref
     - MIM area
   * - 10 pF
     - 325 kHz
     - 284
     - 2.6 µs
     - 5,000 µm²
   * - 100 pF
     - 32.5 kHz
     - 271
     - 26 µs
     - 50,000 µm²
   * - 1 nF
     - 3.25 kHz
     - 88
     - 259 µs
     - 0.5 mm²

A capacitor above about 77 pF pushes the 1 % settling of ``vref`` past 20 µs, the time that the ``startup`` row allows. Only 9.8 pF more than the fixture's load was simulated.

The filter does not reduce the 0.1 to 10 Hz flicker noise. Its corner would have to lie below 0.1 Hz, which takes 32 µF. The model's estimate of VREF's 0.1 to 10 Hz noise is 307 µV peak-to-peak and 46.5 µV rms at tt (run model); the density there falls as 1/√f, so it is flicker noise.

Layout
------

``bgr_core`` and ``ota`` are drawn by ``layout/draw.py`` with klayout.db on the PDK's layers, with the PDK's own pnp_05v5_W3p40L3p40 cell for every PNP (``make layout``). In the sign-off run both pass DRC in the PDK's KLayout deck and in Magic's full rules and match in LVS. ``ptat_ref``, ``startup_ref`` and ``startup_core`` are not drawn yet and are simulated as schematics.

.. list-table::
   :header-rows: 1

   * - Block
     - Bounding box
     - Area
   * - ``bgr_core``
     - 154.1 × 191.3 µm
     - 29,488 µm²
   * - ``ota``
     - 116.3 × 161.2 µm
     - 18,740 µm²
   * - Both
     -
     - 48,228 µm² (0.048 mm²)

The areas are the bounding boxes printed by the sign-off run (rows ``core_area`` and ``ota_area``).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Devices
     - Arrangement
   * - Q1, Q2, Q3
     - PNP array of 7 × 5 cells. Q1 at the centre of a 3 × 3 block with Q2's eight units around it, Q3 two columns over inside dummies of its own, a ring of dummies and a substrate tie ring. The collectors meet a met1 grid on every cell edge, with the vss pin at the array's corner.
   * - M1, M2, M3
     - Two rows of W 20 µm fingers, each D AA BB CCCC BB AA D with dummies D.
   * - R1, R2
     - One array of five rows of 22 units, R1 down and up the two centre columns and R2 down and up the others, a dummy at both ends of every row. No wire above met1 crosses a resistor body.
   * - RD1, RD2
     - Interleaved in one row with end dummies.
   * - Cc
     - 20 lvt gate-capacitor fingers under seven MIM units.
   * - OTA input pair
     - Its own well on the tail, two rows of 60 W 25 µm fingers in A B B A order swapped between the rows, with end dummies. Tail units in rows above and below.
   * - OTA NMOS loads and cascodes
     - Loads as A B B A with end dummies, cascodes in a mirrored order with end dummies, bleed stacks of the two sides interleaved.
   * - OTA PMOS mirror and cascodes
     - Mirror as two A B B A halves, one in each ``vdd`` well, the second swapped, without dummies. Cascodes as A B B A with end dummies.

.. figure:: layout_bgr_core.png
   :alt: bgr_core layout

   ``bgr_core`` as drawn, from ``make layout-plots``.

.. figure:: layout_ota.png
   :alt: ota layout

   ``ota`` as drawn, from ``make layout-plots``.

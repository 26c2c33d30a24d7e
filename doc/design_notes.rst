Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix now in the design. Figures name the bench and corner that showed them.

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

Each millivolt of OTA offset moves VREF by about 9 mV, so the R2 count for the least typical box TC moved between 89 and 90 as the OTA changed. It was swept again once the OTA and mirrors were final (tc bench at tt: 30.5 ppm/°C at 88 units, 21.3 at 89, 23.6 at 90) and fixed at 89.

Noise over the row at first integration
---------------------------------------

The whole reference first gave 315 nV/√Hz at 10 kHz (noise bench, tt). The noise budget had no term for the PNPs' flicker noise. The kit's pnp_05v5 model has af = 1.3, and Q1, one unit at 10 µA, alone gives about 165 nV/√Hz, with Q2's eight units another 120. Two changes brought the total to 293 nV/√Hz: M1 to M3 went from L 5 to L 10 (lower gm and twice the gate area), and the OTA tail went from 40 to 50 µA. The supply current rose to 152 µA against the 160 µA row. The stretch figure of 200 nV/√Hz is out of reach with one PNP unit in Q1.

Missing devices in the noise shares
-----------------------------------

ngspice names MOSFET noise generators ``onoise.DEVICE.SOURCE`` and the others ``onoise_DEVICE_SOURCE``. The share code first read only the second form, so the MOSFETs were missing from the shares, which summed to about half. It now reads both, and the shares sum to 100 %.

M3 out of saturation when hot at low supply
-------------------------------------------

With M1 to M3 at four fingers of W 20 L 10, M3 kept VSD above VSDsat but not twice it at 125 °C and 1.62 V (vref bench at ff process, 1.62 V, 125 °C: VSD - 2 VSDsat = -75 mV). Its gds/I there is about 1.5 times that of M1, whose drain sits at va, so VREF follows vdd and PSRR fell to 34 dB (psrr bench, same conditions). The fingers are now W 40, which gives +52 mV and 40.2 dB there and costs about 5 nV/√Hz of noise at tt. The 45 dB row is still missed at 125 °C and 1.62 V (row psrr_hot_low). A wider M3 costs the noise row, so the remaining fix needs M1 and M2 to run at M3's drain voltage.

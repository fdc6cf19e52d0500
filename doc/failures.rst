Design failures
===============

Each failure met while the converter was built, with its cause and the fix that was kept.

Logic and co-simulation
-----------------------

- **Converter stalled at the first time step.** ngspice's Icarus shim spins for ever once the
  d_cosim output vector is wider than 32 bits and any bit above the first word is high. The
  wrapper ``rtl/sar_logic_cosim.sv`` passes 32 bits (``sample``, ``strobe``, ``dac_p``,
  ``dac_n``, ``data``) and keeps ``valid`` inside. The converter bench reads ``data`` half a
  conversion after each load, and the Icarus logic test checks ``valid``.
- **Conversions of six clocks.** The clock reached the logic through an adc_bridge whose
  ``in_low`` and ``in_high`` differed, so each edge passed through an unknown state and Icarus took
  0 to x and x to 1 as two rising edges. Sampling lasted one clock and every decision came a clock
  early. The bridges into the logic now have one threshold at VDD/2.
- **Time reversal in the Icarus shim.** With KLU, and with trapezoidal integration, ngspice
  rejected time steps after the shim had advanced, and the shim reported a time reversal. The
  converter bench keeps the sparse solver and Gear integration.

DAC
---

- **Top plate below VSS at the MSB step.** When bit 9 fell as bit 8 rose, a minimum PMOS in the
  bit 9 driver let bit 8's NMOS win, and the top plate dipped 218 mV below a 5% input. The bit 9
  PMOS is 0.9 um, and the dip is under 12 mV in every case run.
- **Charge drift on floating top plates.** With Gear integration, the kit's cap_cmim (55 mOhm in
  series with each unit) loses charge from a floating node at a rate that depends on the maximum
  time step: about 3.5 mV in 100 us at 0.1 us steps and 0.5 mV at 0.5 us. The drift is the same
  on both plates to within 0.02 mV, so it does not reach the differential figures. The dac bench
  reads each level from a line through its settled window, and the hold benches use trapezoidal
  integration.
- **Stale DNL.** A failed level read left an index in its slot, and the dac bench printed
  ``dnl_msb_lsb = -1267``. The bench now prints its figures only when every read succeeded, and
  ``tests/test_dac.py`` covers the case.

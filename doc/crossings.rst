Corner crossings
================

The locked corners move process, supply, temperature and passives together: ``ss_cold`` is ss
devices at 1.08 V and -40 C with wcs resistors and capacitors, and ``ff_hot`` is ff devices at
1.32 V and 85 C with bcs passives. The ranges of the specification also allow the crossings of
those corners. Before the corners count as closed, each block's shortest bench is run once at
every crossing, outside CI.

Runs
----

``crossings/trimsar.toml`` and ``crossings/sar_dac.toml`` include the project's own
configurations and add the crossing corners below. They sit outside ``signoff/``, so CI never
runs them. ``make crossings`` runs them with ``signoff sim`` on at most three cores and leaves its
output in ``build/crossings/``:

- ``blocks``: the ``sampler``, ``droop``, ``comparator_noise`` and ``comparator`` benches at the
  five crossings.
- ``comparator_ss_cold``: the ``comparator`` bench at the locked ``ss_cold``, where CI runs it only
  at ``tt``.
- ``dac``: the ``dac`` bench at the five crossings and at ``ss_cold``.

Every run is nominal (``--samples 0``). The comparator bench finds its own trim code at 27 C on
the silicon of the corner, as a tester would, and reads the offset at the corner's temperature.
The target fails when any run misses a row or gives no figure, and every run is still made.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ``slow_cold``
     - ss
     - 1.08 V
     - -40 C
     - typical
   * - ``fast_hot_low``
     - ff
     - 1.08 V
     - 85 C
     - typical
   * - ``slow_cold_bcs``
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ``fast_hot_wcs``
     - ff
     - 1.32 V
     - 85 C
     - wcs
   * - ``fast_hot_low_wcs``
     - ff
     - 1.08 V
     - 85 C
     - wcs

Every block is simulated from its schematic. The DAC array is the generated schematic netlist
(``cells/sar_dac.spice``), which no longer carries wire estimates. It is not the extracted array,
which is not drawn yet, so these crossings must be run again once it is.

Results
-------

The figures below come from one run of ``make crossings`` (configurations
``crossings/trimsar.toml`` and ``crossings/sar_dac.toml``) at commit a2d55c2, which took 7.7
minutes on three cores. The limit column names the specification's row that a figure answers to.
The offset row is judged on 20 mismatch samples at ``tt``, and a nominal crossing is held to the
same 4 mV. At every crossing and at ``ss_cold`` the comparator bench found trim code 15, lost no
latch decision and made no hold error. Its offset before trim was 0.45 to 0.64 mV.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 14 24 10

   * - Crossing
     - Bench
     - Figure
     - Value
     - Limit
     - Result
   * - ``slow_cold``
     - ``sampler``
     - ``error_lsb``
     - 0.035 LSB
     - sampled_value, at most 0.5 LSB
     - met
   * - ``slow_cold``
     - ``sampler``
     - ``stress_headroom_mv``
     - -16.5 mV
     - switch_stress, at least 0 mV
     - missed
   * - ``slow_cold``
     - ``droop``
     - ``droop_lsb``
     - 0.0062 LSB
     - droop, at most 1 LSB
     - met
   * - ``slow_cold``
     - ``comparator``
     - ``offset_trimmed_mv``
     - 0.45 mV
     - offset_trimmed, at most 4 mV
     - met
   * - ``slow_cold``
     - ``comparator_noise``
     - ``noise_uv_estimate``
     - 118.8 uV rms
     - reported (a .noise estimate)
     - reported
   * - ``slow_cold``
     - ``dac``
     - ``dnl_msb_lsb``
     - -0.0013 LSB
     - reported (``dnl_msb`` is judged on 20 samples)
     - reported
   * - ``slow_cold``
     - ``dac``
     - ``dip_mv``
     - 12.3 mV
     - reported
     - reported
   * - ``fast_hot_low``
     - ``sampler``
     - ``error_lsb``
     - 0.008 LSB
     - sampled_value, at most 0.5 LSB
     - met
   * - ``fast_hot_low``
     - ``sampler``
     - ``stress_headroom_mv``
     - -16.5 mV
     - switch_stress, at least 0 mV
     - missed
   * - ``fast_hot_low``
     - ``droop``
     - ``droop_lsb``
     - 0.0054 LSB
     - droop, at most 1 LSB
     - met
   * - ``fast_hot_low``
     - ``comparator``
     - ``offset_trimmed_mv``
     - 0.76 mV
     - offset_trimmed, at most 4 mV
     - met
   * - ``fast_hot_low``
     - ``comparator_noise``
     - ``noise_uv_estimate``
     - 200.9 uV rms
     - reported (a .noise estimate)
     - reported
   * - ``fast_hot_low``
     - ``dac``
     - ``dnl_msb_lsb``
     - -0.0015 LSB
     - reported (``dnl_msb`` is judged on 20 samples)
     - reported
   * - ``fast_hot_low``
     - ``dac``
     - ``dip_mv``
     - 20.2 mV
     - reported
     - reported
   * - ``slow_cold_bcs``
     - ``sampler``
     - ``error_lsb``
     - 0.096 LSB
     - sampled_value, at most 0.5 LSB
     - met
   * - ``slow_cold_bcs``
     - ``sampler``
     - ``stress_headroom_mv``
     - -10.7 mV
     - switch_stress, at least 0 mV
     - missed
   * - ``slow_cold_bcs``
     - ``droop``
     - ``droop_lsb``
     - no figure
     - droop, at most 1 LSB
     - failed
   * - ``slow_cold_bcs``
     - ``comparator``
     - ``offset_trimmed_mv``
     - 0.49 mV
     - offset_trimmed, at most 4 mV
     - met
   * - ``slow_cold_bcs``
     - ``comparator_noise``
     - ``noise_uv_estimate``
     - 119.1 uV rms
     - reported (a .noise estimate)
     - reported
   * - ``slow_cold_bcs``
     - ``dac``
     - ``dnl_msb_lsb``
     - 0.0017 LSB
     - reported (``dnl_msb`` is judged on 20 samples)
     - reported
   * - ``slow_cold_bcs``
     - ``dac``
     - ``dip_mv``
     - 12.1 mV
     - reported
     - reported
   * - ``fast_hot_wcs``
     - ``sampler``
     - ``error_lsb``
     - 0.040 LSB
     - sampled_value, at most 0.5 LSB
     - met
   * - ``fast_hot_wcs``
     - ``sampler``
     - ``stress_headroom_mv``
     - -17.4 mV
     - switch_stress, at least 0 mV
     - missed
   * - ``fast_hot_wcs``
     - ``droop``
     - ``droop_lsb``
     - 0.0029 LSB
     - droop, at most 1 LSB
     - met
   * - ``fast_hot_wcs``
     - ``comparator``
     - ``offset_trimmed_mv``
     - 0.76 mV
     - offset_trimmed, at most 4 mV
     - met
   * - ``fast_hot_wcs``
     - ``comparator_noise``
     - ``noise_uv_estimate``
     - 179.1 uV rms
     - reported (a .noise estimate)
     - reported
   * - ``fast_hot_wcs``
     - ``dac``
     - ``dnl_msb_lsb``
     - -0.0050 LSB
     - reported (``dnl_msb`` is judged on 20 samples)
     - reported
   * - ``fast_hot_wcs``
     - ``dac``
     - ``dip_mv``
     - 13.6 mV
     - reported
     - reported
   * - ``fast_hot_low_wcs``
     - ``sampler``
     - ``error_lsb``
     - 0.026 LSB
     - sampled_value, at most 0.5 LSB
     - met
   * - ``fast_hot_low_wcs``
     - ``sampler``
     - ``stress_headroom_mv``
     - -18.2 mV
     - switch_stress, at least 0 mV
     - missed
   * - ``fast_hot_low_wcs``
     - ``droop``
     - ``droop_lsb``
     - 0.0044 LSB
     - droop, at most 1 LSB
     - met
   * - ``fast_hot_low_wcs``
     - ``comparator``
     - ``offset_trimmed_mv``
     - 0.72 mV
     - offset_trimmed, at most 4 mV
     - met
   * - ``fast_hot_low_wcs``
     - ``comparator_noise``
     - ``noise_uv_estimate``
     - 200.3 uV rms
     - reported (a .noise estimate)
     - reported
   * - ``fast_hot_low_wcs``
     - ``dac``
     - ``dnl_msb_lsb``
     - -0.0070 LSB
     - reported (``dnl_msb`` is judged on 20 samples)
     - reported
   * - ``fast_hot_low_wcs``
     - ``dac``
     - ``dip_mv``
     - 19.4 mV
     - reported
     - reported
   * - ``ss_cold``
     - ``comparator``
     - ``offset_trimmed_mv``
     - 0.45 mV
     - offset_trimmed, at most 4 mV
     - met
   * - ``ss_cold``
     - ``dac``
     - ``dnl_msb_lsb``
     - -0.0015 LSB
     - reported (``dnl_msb`` is judged on 20 samples)
     - reported
   * - ``ss_cold``
     - ``dac``
     - ``dip_mv``
     - 11.3 mV
     - reported
     - reported

Misses
------

- **Switch stress at every crossing.** ``stress_headroom_mv`` is -10.7 to -18.2 mV, and at every
  crossing the worst device is the sampling device ``XMsw`` just as the next sampling phase
  begins. The bottom plates return to the preset before the boosted gate has risen, and the top
  plate overshoots the previous sample past the supply (``top_p`` reaches 1.0965 V at
  ``slow_cold`` while the gate is still low). This is the preset overshoot of the design failures
  notes, and it does not come from the crossings. The same bench at the locked corners
  (``signoff sim crossings/trimsar.toml sampler --corner tt,ss_cold,ff_hot``) gives -3.5 mV at
  ``tt``, -12.1 mV at ``ff_hot`` and -17.0 mV at ``ss_cold``. A copy of the array with the wire
  estimates it carried before (50 fF on each top plate, 0.4 fF a unit on each bottom plate, the
  terminating unit on VSS) gives -1.77 mV at ``ss_cold`` and -0.92 to -4.21 mV at the crossings,
  worst at ``fast_hot_wcs`` on ``XMsw``. The ``switch_stress`` row stays out of reach and pending.
- **Droop deck stopped at slow_cold_bcs.** ngspice stopped with "timestep too small" at
  406.446 us, blaming the isolation diode of the P switch. At that moment the comparator load is
  regenerating in clock 9 of the fourth conversion, since at ss and -40 C it integrates
  for about 1.15 us. A copy of the deck with the strobe edges 0.1 ns slower runs through and
  gives ``droop_lsb`` = 0.0084 LSB, so the block holds and the failure is numerical. The run
  stays a failure of ``make crossings``.

The MSB undershoot of the array (``dac.dip_mv``) is reported only. It is 11.3 to 20.2 mV at the
crossings, largest at low supply on fast devices, against 15.5 mV at ``tt`` in the same
configuration. A top plate that starts 5% above VSS stays above it in every case.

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

Every bench simulates the drawn DAC array from its extraction (capacitance only, from the layout
that ``make layout`` draws), with the bootstrapped switches, the comparator and the kit buffers
from their schematics. The comparator benches load their inputs with the same extracted array,
and the dac bench runs it alone with 20 fF on each top plate standing in for the switch and
comparator. The sampler and droop decks keep their estimates of the core's own routes (10 fF on
each top plate), because the core is not drawn yet.

Results
-------

The figures below come from one run of ``make crossings`` (configurations
``crossings/trimsar.toml`` and ``crossings/sar_dac.toml``) at commit cc438fc, which took 10.4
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
     - 0.034 LSB
     - sampled_value, at most 0.5 LSB
     - met
   * - ``slow_cold``
     - ``sampler``
     - ``stress_headroom_mv``
     - -11.81 mV
     - switch_stress, at least 0 mV
     - missed
   * - ``slow_cold``
     - ``droop``
     - ``droop_lsb``
     - 0.0056 LSB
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
     - 0.0020 LSB
     - reported (``dnl_msb`` is judged on 20 samples)
     - reported
   * - ``slow_cold``
     - ``dac``
     - ``dip_mv``
     - 2.1 mV
     - reported
     - reported
   * - ``fast_hot_low``
     - ``sampler``
     - ``error_lsb``
     - 0.016 LSB
     - sampled_value, at most 0.5 LSB
     - met
   * - ``fast_hot_low``
     - ``sampler``
     - ``stress_headroom_mv``
     - -11.08 mV
     - switch_stress, at least 0 mV
     - missed
   * - ``fast_hot_low``
     - ``droop``
     - ``droop_lsb``
     - 0.0029 LSB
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
     - 200.8 uV rms
     - reported (a .noise estimate)
     - reported
   * - ``fast_hot_low``
     - ``dac``
     - ``dnl_msb_lsb``
     - 0.0022 LSB
     - reported (``dnl_msb`` is judged on 20 samples)
     - reported
   * - ``fast_hot_low``
     - ``dac``
     - ``dip_mv``
     - 5.0 mV
     - reported
     - reported
   * - ``slow_cold_bcs``
     - ``sampler``
     - ``error_lsb``
     - 0.087 LSB
     - sampled_value, at most 0.5 LSB
     - met
   * - ``slow_cold_bcs``
     - ``sampler``
     - ``stress_headroom_mv``
     - -6.35 mV
     - switch_stress, at least 0 mV
     - missed
   * - ``slow_cold_bcs``
     - ``droop``
     - ``droop_lsb``
     - 0.0124 LSB
     - droop, at most 1 LSB
     - met
   * - ``slow_cold_bcs``
     - ``comparator``
     - ``offset_trimmed_mv``
     - 0.45 mV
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
     - 0.0066 LSB
     - reported (``dnl_msb`` is judged on 20 samples)
     - reported
   * - ``slow_cold_bcs``
     - ``dac``
     - ``dip_mv``
     - 2.2 mV
     - reported
     - reported
   * - ``fast_hot_wcs``
     - ``sampler``
     - ``error_lsb``
     - 0.037 LSB
     - sampled_value, at most 0.5 LSB
     - met
   * - ``fast_hot_wcs``
     - ``sampler``
     - ``stress_headroom_mv``
     - -20.47 mV
     - switch_stress, at least 0 mV
     - missed
   * - ``fast_hot_wcs``
     - ``droop``
     - ``droop_lsb``
     - 0.0048 LSB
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
     - 179.0 uV rms
     - reported (a .noise estimate)
     - reported
   * - ``fast_hot_wcs``
     - ``dac``
     - ``dnl_msb_lsb``
     - -0.0031 LSB
     - reported (``dnl_msb`` is judged on 20 samples)
     - reported
   * - ``fast_hot_wcs``
     - ``dac``
     - ``dip_mv``
     - 2.5 mV
     - reported
     - reported
   * - ``fast_hot_low_wcs``
     - ``sampler``
     - ``error_lsb``
     - 0.029 LSB
     - sampled_value, at most 0.5 LSB
     - met
   * - ``fast_hot_low_wcs``
     - ``sampler``
     - ``stress_headroom_mv``
     - -12.37 mV
     - switch_stress, at least 0 mV
     - missed
   * - ``fast_hot_low_wcs``
     - ``droop``
     - ``droop_lsb``
     - 0.0032 LSB
     - droop, at most 1 LSB
     - met
   * - ``fast_hot_low_wcs``
     - ``comparator``
     - ``offset_trimmed_mv``
     - 0.76 mV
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
     - -0.0035 LSB
     - reported (``dnl_msb`` is judged on 20 samples)
     - reported
   * - ``fast_hot_low_wcs``
     - ``dac``
     - ``dip_mv``
     - 4.9 mV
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
     - 0.00002 LSB
     - reported (``dnl_msb`` is judged on 20 samples)
     - reported
   * - ``ss_cold``
     - ``dac``
     - ``dip_mv``
     - 2.1 mV
     - reported
     - reported

Every bench gave its figures, and every row met its limit except ``switch_stress``, so the target
failed on that row alone. The droop deck runs through at ``slow_cold_bcs``, and its 0.0124 LSB
there is the largest droop of the run.

The droop deck later stopped with "timestep too small" at the locked ``ss_cold`` while its
comparator load decided, and it now cuts the current tolerance to 0.1 pA as the comparator decks
do. The droop crossings were run again with that deck (``signoff sim`` of the ``droop`` bench at
the five crossings, extracted array): 0.0120 LSB at ``slow_cold_bcs``, 0.0063 LSB at
``slow_cold``, 0.0030 LSB at ``fast_hot_low``, 0.0033 LSB at ``fast_hot_wcs`` and 0.0032 LSB at
``fast_hot_low_wcs``, all met.

The extracted array puts 53.6 to 54.0 fF on each top plate at the crossings, ``ss_cold``,
``tt`` and ``ff_hot``, and the two sides differ by at most 0.27 fF (``top_parasitic_p_ff`` and
``top_parasitic_n_ff``, with the bench's own load taken off). At the crossings and at ``ss_cold``
the codes reach the rails at 0.987 to 0.988 VDD (``clip_input_vdd``), and bit 8 settles to 0.1 LSB
in 0.10 to 0.16 us.

The MSB undershoot of the array (``dac.dip_mv``) is reported only. It is 2.1 to 5.0 mV at the
crossings, largest at low supply on fast devices, against 2.9 mV at ``tt`` and 2.6 mV at
``ff_hot`` in the same configuration. A top plate that starts 5% above VSS stays above it in
every case. The first run of these crossings, at commit a2d55c2 on the schematic array without
wire estimates, read 11.3 to 20.2 mV here and 15.5 mV at ``tt``. In that run switch stress was
-10.7 to -18.2 mV, and the droop deck stopped with "timestep too small" at ``slow_cold_bcs``.

Misses
------

- **Switch stress at every crossing.** ``stress_headroom_mv`` was -6.35 to -20.47 mV in that run,
  and at every crossing the worst device was the sampling device ``XMsw`` of ``xsw_n``, 8 to 15 ns
  after the third conversion of the sampler deck starts sampling. The conversion before it leaves
  ``top_n`` near VDD, and the bits return to the preset as the boosted gate rises. The preset
  lifted ``top_n`` 5.6 to 21.0 mV past VDD while the gate of ``xsw_n`` was still at 0.62 to 0.81 V
  (``switch_nodes.txt`` of each run). This is the preset overshoot that the design failures notes
  describe for the drawn array, and it does not come from the crossings. Since bit 9's PMOS was
  narrowed to 1.35 um, the sampler alone at the five crossings (``signoff sim
  crossings/trimsar.toml sampler``, extracted array, on the switch, array and comparator circuits
  of commit 5a5332c; the other benches of this page were not run again) reads -2.01 mV at ``slow_cold``, -1.42 mV at
  ``fast_hot_low``, -2.30 mV at ``slow_cold_bcs``, -1.56 mV at ``fast_hot_wcs`` and -1.41 mV at
  ``fast_hot_low_wcs``, on ``XMar`` and ``XMcas``, the switch's own edges. Its ``error_lsb`` is
  0.020 to 0.082 LSB there. At the locked corners the row reads -1.26 mV at ``tt``, -1.77 mV at
  ``ss_cold`` and -1.60 mV at ``ff_hot``. The ``switch_stress`` row is locked as out of reach and
  stays pending.

  These figures hold only for an input that is still while the switches are on, because the
  sampler steps its inputs while they are off. An input that moves while the switches are on
  fails the row by far more, since the boosted gate keeps the old input's level for a while after
  a fast step. After a +-0.95 VDD input, still while the switches are on, the preset with the
  shipped logic's edges can also put a top plate past a rail before the switch closes, as the
  pending row ``preset_rail_input`` describes after an input 1% from a rail, and the sampling
  device then passes the supply by about that much, more than the figures above. Both come from a
  transistor run of the whole converter outside the project's benches, not repeated here; the
  sampler drives the DAC with its own code sequence, and no bench of the project measures either
  case at the crossings, so no figure of them is given.

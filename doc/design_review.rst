Design review
=============

The plan was read by reviewers who had only the requirements and the plan, each working concrete
cases through it by hand at the worst corner. Every fault they could show is listed below with
its fix and the run that covers it. A second reading of the plan added cases 12 to 14, and the
review of the first converter on transistors added cases 15 to 18. The review of the drawn
array, the model and the flow added cases 19 to 22. No limit of the specification was eased by
any fix.

Severity is *serious* where the case breaks a binding row or the silicon, and *minor* otherwise. A
case whose row stays unmet is on the pending list with its best figure. Figures in the failing-case
column are the reviewers' hand calculations from the plan, not runs. The DAC array is drawn, and
every run named here simulates its extraction (capacitance only) with the switches and the
comparator from their schematics, and the model takes its parameters from the same circuits at each
corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Inverting drivers fed with the code ran the loop away: at +0.6 V a raised bit lifted
       ``top_p`` past VDD, ``top_n`` fell below VSS and the code ran to 1023.
     - serious
     - ``dac_p`` carries the code and ``dac_n`` its complement; the preset puts P bit 9 on VSS and
       P bits 8 to 0 on VDD; a bit is kept while ``top_p`` is above ``top_n``.
     - ``converter`` prints the codes at +-0.5 VDD (``code_plus_half``, ``code_minus_half``) and
       the top-plate extremes; ``tests/test_sar_logic.py`` converts with an ideal comparator.
   * - 2
     - Sampling device bulk on VSS: gate to bulk 1.93 V at ss, -40 C and 2.35 V at ff, 85 C with
       the input 5% from the top rail; cascode drain to source 1.70 V.
     - serious
     - Sampling and input-side devices in the isolated p-well, switched to the input while
       sampling and to VSS in hold; cascode node held at VDD while sampling.
     - ``sampler.stress_headroom_mv`` at three corners with inputs 2.5% and 5% from either rail.
       The row is still open at about -1 mV (see the design failures notes). A copy with the
       sampling device's bulk on VSS gave -946 mV (sampler at ss_cold, schematic), but that slip can be planted as a
       fault only once the row passes.
   * - 3
     - Thick-oxide device with body effect: Vth near 1.02 V against 0.90 V of boosted Vgs at ss,
       -40 C, so W of 41 um and 140 pA of leakage.
     - serious
     - Bulk-switched isolated device removes the body effect; boost capacitor at least eight
       times the gate-node load; stacked thin-oxide pair as the fallback.
     - ``sampler.error_lsb`` at ss_cold with the 0.95 VDD input, with the switch resistance
       printed; ``droop`` at ff_hot; the planted fault that draws the sampling device with the
       thin-oxide NMOS, whose leakage turns ``droop`` into a miss at ff_hot.
   * - 4
     - Droop budget spent the whole 1 LSB at 5% from the rail on the typical array; at ff, 85 C
       it was 1.08 LSB and cost the model its 55 dB.
     - serious
     - Droop budgeted at 0.3 LSB at 5%; measured at 2.5%, 5% and 10% from each rail for the model.
     - ``droop`` at three corners and three input levels; ``model.sndr_db`` at ff_hot, with the
       droop fit.
   * - 5
     - A sign-only trim leaves up to one full step, and the capacitor correction scales with kT/q
       while threshold mismatch does not: 4.35 mV at -40 C.
     - serious
     - Untrimmed sigma at most 3.5 mV, step about 1.25 mV, residual budgeted as one step.
     - ``comparator`` with 20 samples at -40, 27 and 85 C; ``tests/test_trim.py`` on monotonic
       offset maps in both sign orders.
   * - 6
     - "Bit k-1 takes its decision" wrote bit 9's decision into bit 7.
     - minor
     - At clock c, bit 12 - c takes its decision and bit 11 - c is raised.
     - ``tests/test_sar_logic.py`` (code 251); ``logic.failures``, the logic bench around the
       model, and the planted fault that writes each decision into the bit below.
   * - 7
     - A NAND latch after the output inverters loses the decision in every reset half.
     - minor
     - NOR latch, whose inputs both sit low during reset.
     - ``comparator.latch_losses``; the converter's codes at every corner.
   * - 8
     - 0.7 mV rms comparator noise gives 57.8 dB before droop.
     - minor
     - Noise budgeted at 0.5 mV rms.
     - ``comparator_noise`` at three corners; ``model.sndr_db`` at three corners, with the noise
       estimate as the model's comparator noise.
   * - 9
     - Logic clock power of 155 nW, not 90 nW.
     - minor
     - Logic budgeted at 160 nW, idle registers' clocks gated. The clocks are not gated yet, and
       the flow reads 381 nW, which keeps the power goal met.
     - ``flow.control_power_nw`` with the logic bench's activity.
   * - 10
     - Equal RC on the MSB driver dips a top plate below VSS when bits 9 and 8 move together.
     - minor
     - Bit 9's PMOS current at least twice bit 8's NMOS current.
     - ``converter`` top-plate extremes; ``dac.dip_mv``.
   * - 11
     - Run times of the whole converter and of Magic's extraction were estimated, not measured.
     - minor
     - The first converter run is timed, and extraction was timed on a 64-unit trial (0.58 s in
       Magic) before the whole array was drawn.
     - CPU times in the README, with the drc, lvs and pex times of the drawn array.
   * - 12
     - Rail-to-rail input step: the preset returns the top plate to the previous sample while a
       fast boost puts the gate near 2.3 V, so gate to top plate is far above VDD for up to 1 us.
       A bench that starts from the previous residue near VDD/2 sees only 1.7 V.
     - serious
     - The boosted gate rises slowly enough that the top plate follows within VDD.
     - ``sampler`` starts each sample from the previous one at the opposite rail, preset
       included, and judges every terminal pair of every switch device from the switch netlist.
   * - 13
     - Tracking lag that varies with the input gives a third harmonic near Nyquist; a DC sampler
       and a model without a tracking term show 59 dB where about 54 dB is real.
     - serious
     - The sampler measures the sampling time constant at low, middle and high inputs; the model
       takes the lag and its variation from the same deck at each corner.
     - ``sampler.tau_low_us``, ``tau_mid_us``, ``tau_high_us``; ``model.sndr_db`` at three
       corners.
   * - 14
     - A boost capacitor charged through a device whose gate is pumped by the switch's own clock
       never charges while ``sample`` is held low after reset, so the first valid sample at ss,
       -40 C, 1.08 V is wrong. A bench that starts from the operating point hides it.
     - serious
     - The boost capacitor charges in hold through a weak thick-oxide PMOS whose gate is the
       switch's gate node, which sits on VSS in hold, so no pump is needed.
     - ``sampler`` starts from discharged capacitors and checks the first sample after the hold
       conversion.
   * - 15
     - Leaf schematics drawn as grids of devices joined only by net labels, so the bootstrap
       switch, comparator and offset trim can't be read as circuits.
     - minor
     - Each leaf's devices are placed by function and wired, with labels only between stages or
       on nodes that the benches probe. The redrawn schematics give the same xschem netlists as
       before, byte for byte apart from the path comments, so every figure stands.
     - A one-off comparison of the five leaves' xschem netlists with those of the earlier
       drawings, outside CI; the datasheet's block figures, exported from xschem by
       ``doc/plot_schematics.py``.
   * - 16
     - The trim search and the comparator benches loaded each comparator input with a fixed
       6.45 pF, which follows neither the drawn array nor its capacitor corners.
     - minor
     - The comparator benches, the converter's trim search and the noise deck load the inputs
       with the ``sar_dac`` cell of the netlist they simulate, at mid-scale. The comparator decks
       reduce it to one cap_cmim from each top plate to each rail, with the area and perimeter of
       the units whose bottom plates sit there, and the extracted wiring to that rail.
     - ``comparator``, ``comparator_noise`` and ``converter`` on the extracted array; every trim
       search first compares the reduced array with the full one and stops beyond 0.1% on either
       top plate; unit tests of the reduction and of the comparator bench circuit.
   * - 17
     - The top-plate parasitic sets the gain about 1.5% high, so the codes clip near +-0.984 VDD
       and an input within 1.5% of full scale gives code 1023 (converter, tt, schematic, inputs
       off the eight-point grid).
     - minor
     - None in the circuit. The extracted top-plate parasitic and the input range it leaves are
       printed and stated in the README.
     - ``dac.top_parasitic_p_ff``, ``top_parasitic_n_ff``, ``top_parasitic_difference_ff`` and
       ``clip_input_vdd`` on the extracted array.
   * - 18
     - Every switching gate kicks a node past its rail while a device on that node holds the other
       rail, so ``switch_stress`` can't reach a headroom of 0 over every instant.
     - minor
     - None. The locked row carries its three recorded attempts as out of reach, and stays
       printed and pending with its best figure.
     - ``sampler.stress_headroom_mv`` at three corners.
   * - 19
     - At the preset, bit 9 and bits 8 to 0 move their bottom plates in opposite directions on one
       edge, and on the drawn array the faster of the two lands first: ``switch_stress`` read
       -14.66 mV at ff_hot and -20.47 mV at fast_hot_wcs on ``XMsw``, against -1.18 mV with the
       estimated wire loads.
     - serious
     - The top plate floats and bits 8 to 0 hang on minimum inverters, so a bit 9 PMOS four times
       bit 8's NMOS in current lifted the whole array with its edge. It is 1.35 um, 3.5 to 3.9
       times bit 8's NMOS, in the schematic and the drawn driver row. Still open: after an input
       1% from a rail, which no bench of the specification uses, the preset takes the top plate
       35 to 55 mV outside the rails (pending, ``preset_rail_input``).
     - ``sampler.stress_headroom_mv`` at three corners (back to the switch's own edges, row 18)
       and at the crossings in ``make crossings``.
   * - 20
     - For an input just below zero the MSB decision clears bit 9 as bit 8 rises, and the top
       plate read 1332.8 mV at ff_hot (VDD 1320 mV) and 1083.5 mV at ss_cold (VDD 1080 mV).
       None of the specification's eight inputs lies close enough below zero to show it.
     - serious
     - Neither edge order holds the plate inside the rails for every input: with bit 8 first an
       input near the low rail dips about VDD/4 below VSS (row 10 of the first review), and with
       bit 9 first a zero input reaches VDD. The edges must land near together, and the fast bit 9
       PMOS was the cause, as at the preset. The 1.35 um PMOS keeps the step 14 to 33 mV inside
       VDD.
     - ``converter`` converts four more inputs, half an LSB either side of zero and 1% from each
       rail, for the top-plate extremes alone, and prints ``plate_headroom_mv``, held by the
       unlocked row ``plate_headroom`` (at least 0 mV at every corner).
   * - 21
     - The transistor codes sat 0.12 to 0.62 LSB below the model's code edges at every corner, so
       ``model_agreement`` was met at its bound.
     - minor
     - The comparator's offset bends with the square of the trim code, which the model, adding
       single-bit weights, did not have: at the converter's trim code 15 the offset was 0.39 to
       0.70 mV higher on transistors. Short runs of the core ruled out the sampling switches'
       charge injection and the comparator's kickback. The model takes a curvature from one more
       bisection, at code 15, at each corner. ``model_agreement`` reads 0, 0 and 1 LSB at tt,
       ss_cold and ff_hot, and a gain difference of about 0.07% remains.
     - ``converter`` prints where each transistor code lies between the model's code edges
       (``model_edge_distance_min_lsb``, ``model_edge_distance_max_lsb``); the ``model`` bench
       prints the curvature.
   * - 22
     - The CI run of commit 568e368 took 12,632 s of CPU on 8 cores, and would not finish within
       120 minutes on two cores once new benches are added.
     - serious
     - The comparator decks load the inputs with the array reduced to one cap_cmim from each top
       plate to each rail (row 16), the trim search is one deck, the offset searches start in
       windows, the untrimmed offset is searched only at 27 C, and the leak deck integrates
       trapezoidally over one clock. The trim tester's transistor run holds the array at the
       preset.
     - The CPU time of the whole CI run in the README: 5,830 s for commit b88ea0e.
   * - 23
     - An input stepped while the switches are on stresses them far beyond the ``switch_stress``
       figures, which hold for a still input.
     - serious
     - None; the row stays out of reach.
     - No bench; the pending list.

Design failures
===============

Each failure met while the converter was built, with its cause and the fix that was kept. Every
figure here comes from an ngspice run named by its bench and corner. Figures marked "extracted"
simulate the drawn DAC array's extraction with the other blocks from their schematics; every
other figure simulates the schematic, except those marked as the model's.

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
- **DAC code unknown through the hold conversion.** The first reset test in Icarus found 18 of
  the 33 outputs unknown: the SAR register took the comparator's decision in clocks 3 to 11 of the
  hold conversion after reset, when no strobe had run, so ``dac_p`` and ``dac_n`` bits 8 to 0
  followed a latch state that is unknown in simulation and stale in silicon. The register now
  takes a decision only once the first sampling conversion has started, and the reset test
  (``logic.unknown_outputs``) reads 0. The bottom plates then stay at the preset through the hold
  conversion instead of toggling.
- **Converter stopped at ss_cold after that change.** With the bottom plates held at the preset
  through the hold conversion, the transistor run at ss_cold stopped with "timestep too small" in
  a well diode of a switch, at 597 and 697 us with clock edges of 20 and 20.1 ns. It ran through
  with 20.2 ns, and so did tt and ff_hot. The converter bench now starts every corner with
  20.2 ns edges, and repeats a run that stops so with edges 0.1 ns faster, at most twice.
- **Tester block frozen in d_cosim.** The first d_cosim wrapper of the trim tester had no
  ```timescale``, and its outputs kept their initial values for the whole transient with no
  error from ngspice or Icarus. ``tb/trim_tester.sv`` sets the time scale before its modules.
- **Control power over its budget.** The plan gave the control logic 160 nW, counting 32 fJ of
  clock energy a flip-flop with idle registers' clocks gated. ``sar_logic`` gates no clock, so
  all 28 flip-flops are clocked at 120 kHz, and the stock flow reads 381 nW at the typical
  library with the logic bench's activity (``flow`` bench). The power goal is still met (see the
  datasheet), and clock gating of the data register is left for a later revision.

DAC
---

- **Top plate below VSS at the MSB step.** When bit 9 fell as bit 8 rose, a minimum PMOS in the
  bit 9 driver let bit 8's NMOS win, and the top plate dipped 218 mV below a 5% input (converter, tt).
  The bit 9 PMOS was widened to 0.9 um and later to 1.5 um, and the dip is under 12 mV in every
  converter and dac run since (``dac.dip_mv`` at most 7.8 mV over 20 samples at tt). The PMOS is
  now 1.35 um (below), and ``dac.dip_mv`` is at most 6.6 mV over 20 samples at tt (extracted
  array).
- **Top plate past the previous sample at the preset.** When bits 8 to 0 rose together at the
  preset, they lifted bit 9's plate through the floating top plate, and a minimum bit 9 NMOS let
  the top plate overshoot the previous sample by 120 mV (sampler, tt). The sampling device then saw about
  90 mV more than VDD (sampler at tt before the change). The bit 9 NMOS is 0.4 um, close to its
  PMOS in current; much wider, its own fall made the top plate undershoot instead.
- **Top plate past VDD at the MSB step.** For an input just below zero the MSB decision is 0,
  so on the P side bit 9 rises while bit 8 falls. The top plate reached 1332.8 mV at ff_hot and
  1083.5 mV at ss_cold (converter, extracted array, inputs off the grid). A short deck of the
  core's MSB step and preset on the extracted array, not kept as a bench, showed the cause. The
  bit 9 PMOS (1.5 um, about four times bit 8's minimum NMOS in current) lifts the floating array
  as a whole, and the plates of bits 8 to 0, held only by minimum inverters, ride up with the top
  plate before bit 8 has fallen. The bit 9 PMOS is now 1.35 um, and at the same step the top plate
  stays 32.7 mV inside VDD at tt, 19.9 mV at ss_cold and 14.1 mV at ff_hot (converter, extracted
  array, input half an LSB below zero). ``plate_headroom`` is then 8.58, 7.98 and 9.48 mV at the
  three corners, set by the inputs 1% from a rail, whose plates the MSB step moves 3 to 4 mV
  nearer that rail.
- **Bit 9 PMOS sized to land with bit 8.** Twice bit 8's NMOS current (0.6 um) lands both MSB
  edges together, but that PMOS also holds bit 9's N plate at VDD while bits 8 to 0 fall together
  at the preset. There it let the whole array sink, and the top plate went 270 mV below VSS after
  a 0.98 VDD input (short deck, ff_hot, extracted array). At 1.2 um it still went 45 mV below, so
  the width was kept near its old value.
- **Charge drift on floating top plates.** With Gear integration, the kit's cap_cmim (55 mOhm in
  series with each unit) loses charge from a floating node at a rate that depends on the maximum
  time step: about 3.5 mV in 100 us at 0.1 us steps and 0.5 mV at 0.5 us (dac, tt). The drift is the same
  on both plates to within 0.02 mV, so it does not reach the differential figures. The dac bench
  reads each level from a line through its settled window, and the droop bench judges only the
  differential drift.
- **Stale DNL.** A failed level read left an index in its slot, and the dac bench printed
  ``dnl_msb_lsb = -1267``. The bench now prints its figures only when every read succeeded, and
  ``tests/test_dac.py`` covers the case.

DAC layout
----------

- **Twelve minutes to draw the array.** ``magic::gencell`` redraws its cell at every call, and
  the layout script took 12 minutes for 2,312 units. The script makes the unit cell once and
  places it by name, and ``make layout`` takes under 2 s.
- **Lower bits heavy by row 1's tracks.** Row 1 carries six bottom-plate tracks (bits 4 to 0 and
  the terminating unit), and its units coupled 0.431 to 0.445 fF of bottom-plate wiring to the
  top plate against 0.429 fF in rows 2 to 32. The nominal DNL at the MSB was -0.045 LSB (dac, tt,
  extracted). Bit 9's trunk now runs nearest the units, where it couples 0.16 fF more, and the
  short tracks (bit 1 and the terminating unit) take the places farthest off the row's centre.
  The nominal DNL is +0.005 LSB (dac, tt, extracted).
- **Edge units short of wiring.** With the dummy ring at the unit pitch, the top-plate mesh could
  run only 1.04 um past the outer units, and an edge unit's bottom plate coupled 0.075 fF less to
  its top plate than an inner one. The dummies sit 5 um from the outer units, the mesh runs 2.5 um
  past them as it does between units, and the difference is 0.002 fF.
- **Top plate past VDD at the preset again.** The estimated bottom-plate wire loads (0.4 fF a
  unit) had slowed the drivers' edges. The drawn array's bottom plates are lighter, so the preset
  lifted the top plate about 15 mV past VDD before the sampling gate rose, and ``switch_stress``
  read -11.17 mV at ss_cold and -14.66 mV at ff_hot on ``XMsw`` (sampler, extracted array), against
  -1.77 and -1.18 mV with the estimates. As at the MSB step, bit 9's fast PMOS lifted the whole
  array after a code below 512, and the plates of bits 8 and 7 rose by 0.55 and 0.45 V while they
  should have stayed on VSS (short deck, ff_hot, extracted array). With the bit 9 PMOS at 1.35 um
  the row reads -1.26 mV at tt, -1.77 mV at ss_cold and -1.60 mV at ff_hot, on ``XMar`` and
  ``XMcas``, and -1.41 to -2.30 mV at the crossings (sampler, extracted array). That is the
  switch's own edge feedthrough again, and the row stays locked as out of reach.
- **Top plate outside the rails at the preset after an input 1% from a rail.** When bits 8 to 0
  rise together at the preset after a code near 1023, nothing falls against them, and the array
  rides up until bit 9's NMOS, which holds its plate on VSS, sinks their current. The top plate
  passed VDD by 35 mV at ff_hot and 55 mV at ss_cold after a 0.98 VDD input, with the old and the
  new bit 9 PMOS alike (short deck, extracted array). On the N side the bit 9 PMOS holds the
  plate, and at 1.35 um the top plate dipped 48 mV below VSS at ss_cold, against 5 mV at 1.5 um.
  A 0.6 um NMOS held the P side 20 mV inside VDD at ff_hot, but its own fall at the preset after a
  code below 512 took the top plate 95 mV below VSS (short deck, ff_hot). Neither bench sees
  this, because the sampler's inputs stop 2.5% from a rail and the converter's top-plate extremes
  end before the preset. A bit 9 driver that holds hard but moves slowly could mend it. One was tried in the
  short deck at ff_hot, not drawn: a 1.5/0.6 um output pair whose gates are turned off by strong
  devices and on by long-channel ones loaded with small MIM capacitors. It held the P side 19.7 mV
  inside VDD after the 0.98 VDD input, but bit 9 then moved after bit 8 at the MSB step, and the
  top plate went 54 to 509 mV below VSS for a -0.98 VDD input as the ramp was slowed. Such a driver
  must start with bit 8's edge and track it over the corners, and it is not built.
- **Droop deck stopped with a 1.3 um bit 9 PMOS.** At 1.3 um the droop deck stopped with
  "timestep too small" at 550.833 us, the first strobe edge of its sixth conversion, at tt with
  edges of 2.0 and 2.3 ns and with a 1e14 Ohm shunt on every node (droop, extracted array). The
  converter stopped at ss_cold in the isolated p-well diode of a sampling switch at each of its
  three clock edges. At 1.35 um, as at 1.5 um, both run through, so the PMOS is 1.35 um. No
  physical cause was found, and no bottom plate moves at that strobe edge.
- **Planted thin-oxide fault lost to a timestep stop.** With the 1.35 um bit 9 PMOS, the droop
  deck of the planted thin-oxide sampling device stopped with "timestep too small" at 550.833 us,
  the first strobe edge of its sixth conversion, at tt (node ``xsw_p.cascode``), and the sign-off
  counted the fault as not caught, since a run with an ngspice error gives no figure (CI run of
  commit e877348). The same deck ran through with its edges at 2.1 ns (droop 0.0296 LSB) or with
  the default current tolerance. The droop bench is now a command that runs the droop deck as the
  model's droop measure does, repeated with every edge 0.1 ns slower after such a stop, at most
  twice. The fault then read 0.0296 LSB at tt on the second attempt and 2.06 LSB at ff_hot,
  and the unpatched deck 0.0034 LSB at tt, as before (droop, extracted array, CI run of commit
  5a5332c).
- **Analog power up from 160 to 205 nW at tt.** The Metal5 bottom plates of neighbouring rows lie
  0.3 um apart, and the extraction couples bit 9's plates to bit 8's by 340 fF and to bit 7's by
  158 fF a side. The drivers charge that coupling whenever two such bits move apart, and the
  converter draws 205 nW at tt (converter, extracted array), against 160 nW with the estimated
  wire loads. The coupling sits between driven nodes, so it leaves the bit weights alone. It is
  not mended yet, because the stretch row of 300 nW is still met.

Comparator
----------

- **Latch drawing 16 uA.** A PMOS of the NOR SR latch was wired to the wrong node, and the latch
  drew 16 uA (comparator, tt). With the wiring mended it draws only leakage between edges.
- **Latch balanced after the operating point.** The operating point left the SR latch midway
  between its states, and the first decision of a deck depended on the solver. The comparator
  benches set ``.nodeset v(decision)=0``.
- **Timestep too small at -40 C.** The latch runs on nanoamperes, and transients stopped while it
  regenerated. The comparator decks cut ``abstol`` to 0.1 pA. About one deck in a thousand still
  stops at one exact input and edge, so such a deck runs again with the clock edge 0.1 ns
  slower, at most twice, and the log keeps each attempt.
- **Offset that moved with the time step.** At the default ``trtol`` of 7, truncation error moved
  the decision point by up to 0.2 mV (comparator, tt). The comparator decks use ``trtol=1``, and the offset then
  repeats within the search resolution.
- **Noise referred to the wrong point.** The first noise estimate was not taken at the
  integration nodes. It is now read there, differentially, and weighted with the integrator's
  sinc response over the measured integration time.
- **Top plates loaded by gate tunnelling.** The thin-oxide input pair drew 0.64 nA at tt and
  3.6 nA at ff, 85 C from the top plates while the bits were decided (comparator leak deck), and
  the converter's INL was 1.64 LSB at ff_hot (converter). The pair is thick-oxide (40/0.5 um), and the comparator bench reads
  4 to 7 pA from either input (20 samples, tt). The converter's INL at ff_hot is 0.00 LSB.
- **Offset of a minimum-length thick-oxide pair.** At L = 0.45 um the untrimmed sigma was
  4.1 mV (comparator, 20 samples, tt), not the 2.8 mV its area promised, because the kit's fixed 3 nm length mismatch moves
  that device's threshold by 0.52 mV a nanometre. At 0.5 um it moves 0.27 mV a nanometre, and
  the sigma is 2.7 mV (same bench).
- **Longer thick-oxide pair too slow.** With L of 1 to 2 um the pair decided in 2.5 to 3.5 us at
  ss_cold, or not at all (one-off transients of the comparator alone, not kept as a bench), within the 4.17 us strobe half. At 0.5 um and 40 um width it passes
  14 nA a side and decides in about 2.3 us.
- **Comparator power up from 18 to 41 nW.** With the slower pair the losing latch output falls
  at the pair current, and the 0.13 um PMOS of the output inverter conducted through the whole
  fall (134 fC a decision at tt). That PMOS is 2 um long, and the comparator draws 26 nW. These
  figures come from one-off transients of the comparator alone at tt, not kept as a bench.
- **Trim step shrunk to 1.04 mV.** The larger pair added drain capacitance on the integration
  nodes. The trim fingers are 0.15 x 0.45 um, for 1.22 mV a code (comparator, 20 samples, tt).
- **Input leakage read as 26 pA of either sign (comparator leak deck, tt).** Gear at ``reltol=1e-4`` lost part of the
  kickback charge in the mean over whole clocks. The leak deck ran at ``reltol=1e-5``, which
  still left 3 to 7 pA, and now integrates trapezoidally (see Run time).
- **Droop deck stopped at ss_cold.** On the extracted array the droop transient stopped with
  "timestep too small" at 406 us (droop, ss_cold, extracted), while its comparator load decided.
  The deck cuts the current tolerance to 0.1 pA, as the comparator decks do, and its figures at
  tt and ff_hot move by less than 0.0003 LSB (0.0033 and 0.0314 LSB, droop, extracted).
- **Noise deck stopped at ss_cold.** The 1 MH chokes that hold the integration nodes left the
  tail of the noise instance ill-conditioned in the transient. They are cut to 1 nH for the
  transient and restored for ``.noise``, and the latch outputs sit on zero-volt sources.
- **Converter operating point failed at tt and ff_hot.** Once the comparator's gates drew no
  current, the top plates had no DC path with the switches off. The converter deck puts both
  top plates at VDD/2 with ``.ic`` for the operating point.

Sampling switch
---------------

- **Gate far above the top plate at a rail-to-rail step.** The boosted gate rose within
  nanoseconds while the top plate, preset to the previous sample at the other rail, followed in
  about 0.13 us (sampler, tt). Min is now long and weak, so the well and the boost capacitor rise no faster than
  the top plate can follow.
- **Well below VSS as sampling starts.** The input side jumps when the gate is boosted, and a well
  already released was kicked below VSS. Mbot now holds the well on VSS until the gate is boosted,
  with the delay set by Ct and Mtr.
- **Cascode overstress at the end of sampling.** With the gate pulled down first, the well still
  sat on the input and the cascode device saw more than VDD. The well now falls first (Mtn empties
  Ct within a few nanoseconds) and the gate a few nanoseconds later, with the delay set by Ca,
  Caf and Mar.
- **Boost charge lost through thin oxide.** Thin-oxide devices whose gates sat on boosted nodes
  leaked through the oxide, and Vgs sagged while sampling. Every device whose gate or channel sees
  a boosted node is thick-oxide, the charger Mchg included.
- **Long thin-oxide inverters as delays.** Delay inverters with long thin-oxide devices gave
  delays that did not follow their sizes across the corners. The delays now come from small
  capacitors charged through thick-oxide devices with their gates on a rail (Mtr, Mar).
- **Slow sampler deck.** A small maximum step in ``.tran`` made ngspice step finely through all
  630 us. The deck gives 200 ns and lets the edges set the step, so a run takes under a minute.
- **False overshoot from Gear integration.** At its default truncation tolerance, Gear let a node
  that a PMOS charges to VDD overshoot the rail by up to 1.6 mV at the end of the ramp (sampler), which the
  stress figure read as real. The sampler uses trapezoidal integration, which agrees with Gear at
  ``trtol=1`` on every real edge overshoot within 0.1 mV.
- **A loop variable named c.** The sampler's control script read ``c`` as the speed of light,
  which ngspice's control language predefines, so the deck uses other names.
- **Stress headroom of about -1 mV remains.** ``switch_stress`` was missed three times:

  1. First cut: -90 mV at tt, -87 mV at ss_cold and -101 mV at ff_hot (sampler), from the bit 9
     preset overshoot above.
  2. Bit 9 driver resized: the sampling device within VDD at tt, and -5 mV left from the pgate and
     cascode nodes (sampler, tt).
  3. Holding capacitors and slower edges on the cascode and pgate nodes (Ck, Cpw): -1.26 mV at
     tt, -1.77 mV at ss_cold and -1.18 mV at ff_hot, worst on Mar and Mcas (sampler, schematic,
     with the thick-oxide comparator as load).

  What is left is edge feedthrough of the switch's own logic. A falling gate pushes a node that is
  held low through a weak path about 1 mV below VSS while a device on that node has a terminal on
  VDD. Slower edges and stiffer nodes shrink the excess, but any CMOS stage with gate-drain
  capacitance has some, so the row stays on the pending list with these figures.

Model
-----

- **A switch slip that moved the model too little to be caught.** The first planted fault for the
  model tied the body of the sampling device to VSS. At ss_cold its time constant then rose from
  0.164 us at low input to 0.253 us at mid-supply and 0.565 us at high input (sampler, extracted
  array), and the model's SNDR fell from 61.3 to 57.2 dB (model, ss_cold), still above the
  specification's 55 dB. A lag that varies with the input reaches the differential sample only
  through its part that is even about mid-supply, and it is largest near the peaks of the sine,
  where the input moves slowest, so the loss stays small. The planted fault is now a comparator
  input pair ten times too wide, whose gate capacitance reaches the model as top-plate parasitic
  and clips the sine at ff_hot (48.5 dB, model, ff_hot).
- **Droop fit that ran away to the rail.** The model reads droop from an exponential fitted
  through the droop deck's three points (0.95, 0.90 and 0.80 of full scale) and extrapolates it to
  the rail. In the first ``make linearity`` run two samples (ss_cold seed 11, ff_hot seed 1) had
  high-side points of mixed sign, a few thousandths of an LSB each, and the least-squares fit took
  the steepest rate allowed, 400 per full scale, with an amplitude of about 1e6 LSB at the rail.
  The ff_hot sample's ramp never reached code 1023, and the ss_cold sample read an INL of 8.2 LSB
  with two missing codes. The rate is now held at 40 or below, which lets the fit grow at most
  7.4 times from the last point to the rail; the nominal corners and every other sample fitted
  22 or less. In the second run the same two samples fitted 40 and read an INL of 0.11 LSB each.
- **Droop deck stopped under mismatch.** In the same run the droop deck stopped with "timestep
  too small" in the deep n-well diode of a sampling switch at a strobe edge in 5 of 60 samples
  (tt seed 7, four at ss_cold), as the converter bench once did at ss_cold. The model's droop
  measure now repeats such a run with the deck's edges 0.1 ns slower, at most twice. In the second
  run five samples (tt seed 7, ss_cold seeds 2, 5, 12 and 14) ran with 2.1 ns edges, and none
  needed 2.2 ns.
- **Model codes a code above the transistors'.** The model's codes for the eight DC inputs
  were one above the transistors' at one to three inputs at every corner, so ``model_agreement``
  read 1 LSB at tt, ss_cold and ff_hot (converter, model against extracted array). We placed each
  transistor code between the model's own code edges, found with its noise off. Each such
  distance lies from 0 to 1 LSB when the two agree, and the transistor codes lay 0.28 to 1.29 LSB
  above the lower edge of their code at tt, 0.52 to 1.12 LSB at ss_cold and 0.64 to 1.28 LSB at
  ff_hot. Short transients of the core with floating top plates, not kept as benches, ruled out
  the sampling switches and the kickback. The held sample lay within 0.05 LSB of its source
  from -0.95 to +0.95 VDD of input (tt), and the comparator's threshold after ten strobes moved by
  +0.09, +0.06 and -0.09 mV from the comparator bench's offset at the same code (tt, ss_cold,
  ff_hot). The missing term was the trim. The model added the offset at code 0 to the single-bit
  weights, but at the converter's trim code 15 the offset on transistors was higher by 0.47 mV
  (0.20 LSB) at tt, 0.39 mV (0.19 LSB) at ss_cold and 0.70 mV (0.27 LSB) at ff_hot (bisection
  in the comparator bench's circuit). The offset bends with the square of the code, so the
  error grows with the products of pairs of set bits. That bend predicted the offsets at codes 14
  and 17 within 0.02 mV at ss_cold and ff_hot, and those of a mismatch sample (tt seed 2) at
  codes 13 to 15 within 0.04 mV. The model now takes ``comparator_trim_curvature_v`` from one
  more bisection, at code 15 at the corner, in a window about the sum of its bits' weights in the
  same deck as the other offsets, and the trim tester's model takes it too. After it the distances read
  0.08 to 1.08 LSB at tt, 0.33 to 0.94 LSB at ss_cold and 0.37 to 1.01 LSB at ff_hot, and
  ``model_agreement`` read 1, 0 and 1 LSB (converter, model against extracted array, with the
  curvature from a deck of its own on the full array). With the curvature searched in the
  comparator offset deck on the reduced array, the CI run of commit 5a5332c read distances of
  0.07 to 0.95, 0.33 to 0.93 and 0.39 to 1.03 LSB, and ``model_agreement`` 0, 0 and 1 LSB.
- **Model gain a few hundredths of a percent off.** What the trim term leaves is not an offset.
  The distances fall by about 0.38 LSB across one VDD of input at tt and rise by 0.32 LSB at
  ff_hot, a gain difference of about -0.07% and +0.06% (same runs). At tt the input at
  -0.90 VDD lies 0.08 LSB past the model's edge, and at ff_hot the input at +0.95 VDD lies
  0.005 LSB past it. Note that the converter compares codes from the model with its noise on, so
  an input that close to an edge can read either code. Three checks, not kept as benches, point
  at the converter transient itself rather than a missing circuit term:

  - The DAC step deck run at ``reltol=1e-5`` moved the model's gain by less than 0.001% (tt).
  - The held residue half a microsecond after the droop deck sets its ideal codes agreed with the
    model's charge equations within 0.06 LSB at tt and 0.04 LSB at ff_hot (inputs of 0.80 to
    0.95 VDD of either sign).
  - One conversion of the core with ideal bit timing at -0.90 VDD (tt) left a residue 0.14 LSB
    above the model's at every strobe from the fourth on with a largest step of 50 ns, and
    0.06 LSB below it with the converter deck's 0.5 us. At +0.90 VDD the 50 ns run read 0.14 LSB
    below the model. The step alone moves the residue by about 0.2 LSB, which is the size of the
    gain left.

  Not fixed: the converter deck keeps its 0.5 us step for its run time, and no row holds the
  model to a finer-step run.

Run time
--------

- **CI over its 30 minutes on a slower machine.** The CI run of commit 893fb76 took 39 min 55 s
  of wall time and 15,106 s of CPU on 8 cores, where the run of commit fdbc922, with the same
  figures, had taken 25 min 44 s and 9,973 s on an earlier machine; the same ``make power-blocks``
  run took 315 s of CPU alone on the later machine against 235 s on the earlier one. In that run
  the sign-off started the 80 short comparator runs before the 20 trim tester runs, which then
  ran last with workers idle. First attempt: the benches were listed longest first in the
  sign-off configuration (commit 7aa79c6). The sign-off still started the comparator runs first,
  and its CI run took 40 min 13 s and 15,590 s of CPU (spec group 1,836 s, faults 489 s), so the
  order was restored. The benches were then made shorter (next note), and the CI run of commit
  5a5332c took 18 min 55 s of wall time and 5,969 s of CPU on 8 cores.
- **Comparator and trim tester runs at three and four times their CPU budget.** The plan gave a
  comparator run 20 s and a trim tester run 1 min. One comparator run took 66.5 s of CPU at
  27 C and 65.5 s at -40 and 85 C, and one trim tester run 236.6 s (tt, samples 1 to 4 at
  27 C and 1 and 2 at the other temperatures, commit 568e368), so the two benches cost about
  10,000 s of a CI run. Two thirds of every comparator deck went into the 2 x 1,024 cap_cmim
  units of the extracted array, every trim search step was a deck of its own, each offset search
  spanned +-40 mV, the leak deck ran three clocks a level at ``reltol=1e-5``, and the tester's
  transistor run switched the whole array through twenty DAC line buffers for 76 clocks. Fixes:

  - The comparator decks load each top plate with the array of the run's own netlist reduced to
    one cap_cmim to each rail, with the summed area and perimeter of the units whose bottom
    plates sit there and the extracted wiring to that rail (``trimsar/array_load.py``). Each
    plate sees 6,964.85 fF against 6,964.6 fF on the full array (tt, sample 1), and every trim
    search first compares the two and stops beyond 0.1%.
  - The trim search is one deck. A one-decision transient starts its strobe 0.5 us after the
    operating point, which is already the reset state, in place of a whole reset half.
  - The trimmed offset is searched over +-3 mV first, the untrimmed one over +-1.5 mV about the
    offset that the trim code predicts, and the model's offsets in windows about code 0, the top
    bit and the line between them. A flip outside its window widens the search to +-40 mV. The
    untrimmed offset is searched only at 27 C, where its row is.
  - The leak deck measures one clock after the first, which read the same within 0.03 pA, and
    integrates trapezoidally at the header's reltol. Under Gear the mean over the simulator's
    steps left 3 to 7 pA on a pair with no gate current, and 0.7 pA even at ``reltol=1e-6``. A
    leak planted on the comparator pin (100 GOhm to ground) now reads within 0.75 pA, and the
    bench reads 0.3 to 1.6 pA where it read 5.0 to 6.9 pA.
  - Static trim pins sit on their sources, as in the converter bench, and the tester's trim pins
    on their bridge. Kit buffers there cost a fifth of every transient.
  - The tester's transistor run holds the array at the preset. Every MSB decision that the
    tester reads comes 2.5 clocks after the preset, by when the inputs' 10 kOhm sources have
    settled the plates.

  One comparator run now takes about 10.4 s of CPU at 27 C and 8.4 s at -40 and 85 C (153.8 s
  for the 16 runs of samples 1 to 4), and one trim tester run 45.6 s (samples 1 to 4), about
  1,700 s for the two benches in CI. Runs of samples 1 to 8 on a busier machine took 12.4 s and
  50.1 s a run, which makes 2,000 s. The trim codes, the tester's codes on the model and on transistors,
  ``latch_losses`` and ``hold_decision_errors`` did not move, and no offset moved by more than
  0.035 mV against a resolution of 0.05 mV (same samples). One-off searches at ss_cold and
  ff_hot (nominal and samples 1 and 2, outside the benches) found the same trim codes and
  bracket middles up to 0.066 mV apart, and a 2 uV search at code 12 shows the reduced array
  moving the trimmed offset by -3 uV at tt, +8 uV at ss_cold and -33 uV at ff_hot (sample 1
  each), since the drivers' on-resistance no longer sits behind the units.
  The model's noise parameter now comes from the same deck with the reduced arrays. It moved
  from 146.4 to 145.7 uV at tt without mismatch, because the drivers' own noise no longer
  reaches the plates. Under mismatch the deck's second comparator, which only times the
  integration, takes other draws once the arrays draw none, and the trim tester printed 145.3
  to 156.9 uV against 147.7 to 150.4 uV before. The model bench takes the same parameters at
  each corner. At ss_cold they now cost it 20.9 s of CPU, and its SNDR reads 61.31 dB as in the
  CI run of commit 893fb76 (model, ss_cold). In the CI run of commit 5a5332c the 80 comparator
  runs took about 740 s (9.2 s each on average) and the 20 trim tester runs 834 s, with the
  trim curvature's extra search in the tester's comparator parameters.
- **One linearity sample lost to the comparator offset deck.** In ``make linearity`` on the
  sources of commit 5a5332c, sample 10 at ss_cold gave no figure. The comparator offset deck of
  its model parameters, which now runs every offset search of a corner in one deck, stopped with
  "timestep too small" in ``xdut.tail`` while the latch regenerated, 1.8 us after a strobe edge,
  in one transient of each of its three attempts (edges 1.0, 1.1 and 1.2 ns), and each attempt had
  finished every search. Any ngspice error voids a deck, so one stopped decision among the deck's
  fifty or so loses the whole run. Not fixed: the other 59 samples ran, no CI bench stopped so in
  the CI run of that commit, and the sample is on the pending list.
- **Windowed offset searches that always widened.** The first windowed searches kept each
  earlier offset in an ngspice vector. Every transient opens a new plot, and ngspice rejects an
  expression of vectors from two plots ("RHS ... invalid"), so every bit's window was lost and
  its search widened to the whole span: 85 transients for the model's six offsets where 41 were
  planned (trim tester, tt, sample 1). The offsets now pass between searches as variables, and a
  unit test runs the windows on an ideal comparator in ngspice.

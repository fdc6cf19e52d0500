# trimsar datasheet

trimsar is a 10-bit, 10 kS/s differential successive-approximation ADC hard macro on IHP SG13G2.
It converts a bridge signal for a battery-powered logging tag. On typical silicon at 1.2 V and
27 C it draws well under a microwatt from its single supply of 1.08 to 1.32 V, which is also its
reference; its power on fast silicon at 85 C, where the control logic's leakage rises steeply, is
not reported (see Power). Codes are the differential input as a fraction of VDD and track the
bridge ratiometrically. The inputs are sampled onto the top plates of a binary-weighted
differential cap_cmim array through bootstrapped NMOS switches, the MSB is preset, and a
StrongARM comparator with a 5-bit offset trim decides the ten bits in ten clocks. The trim code
is found once by the chip's tester at 27 C.

Every figure below names the run that made it and whether it comes from the model, the
schematic or the extracted layout. The DAC array is drawn and every transistor bench simulates
its extraction (capacitance only), with the switches and the comparator from their schematics.

## Ports

| Port | Direction | Description |
|---|---|---|
| `inp`, `inn` | analog in | differential input, 0 to VDD each, common mode VDD/2 |
| `vdd`, `vss` | supply | 1.08 to 1.32 V, also the reference |
| `clk` | in | 120 kHz for 10 kS/s, 50% duty cycle |
| `rst_n` | in | asynchronous reset, active low |
| `trim[4:0]` | in | static comparator offset trim, about 1.3 mV a step at tt; code 15 nulls the offset of typical silicon |
| `data[9:0]` | out | offset binary, 512 at zero differential input |
| `valid` | out | high for one clock when `data` is loaded |

## Timing

A conversion takes twelve clocks, counted from the rising edge that starts it.

| Clock | Event |
|---|---|
| 0, 1 | `sample` high: both inputs are tracked onto the top plates, bottom plates at the MSB preset |
| 1 (falling edge of `sample` at the end) | the inputs are held |
| 2 to 11 | one decision a clock, bit 9 first, each strobed in the low half of `clk` |
| next 0 | `data` loads the ten bits and `valid` is high for this clock |

The input must settle to its final value within the two sampling clocks (16.7 us). An input
that still moves while `sample` is high stresses the sampling switches beyond the supply (see
`switch_stress` under Results). The source impedance of every bench is 10 kOhm. `data` is
stable from the rising edge that raises `valid` until the same edge of the next conversion.
After `rst_n` is released, the first conversion only charges the boost capacitors, so the first
`valid` comes exactly 24 clocks after the release, and `sample` stays low for the first twelve.
Reset may be asserted at any time,
including in the middle of a conversion. `trim` is static and must be set before reset is
released.

## Transfer function

The code is

    code = floor(512 + 512 g (inp - inn) / VDD), held within 0 and 1023,

with the gain g = (C_array + C_top) / C_array, where C_array is the 1024 units of one side and
C_top every other capacitance on its top plate (switch, comparator, wiring). The top plate is
sampled, so C_top holds the input but does not take part in the DAC's steps, and g is above one.
The `model` bench at tt measures 6.75 fF a unit (6.91 pF a side) and 102.8 fF of C_top a side on the extracted
array, so g = 1.0149 and the codes reach 0 and 1023 at a differential input of +-0.983 VDD. The
`converter` bench measures a gain error of +1.35 to +1.56% over the three corners (best-fit line of
the eight DC inputs), the same within its 0.2% resolution. The usable input range before
clipping is therefore +-0.98 VDD, and the specification's inputs 2.5% from a rail (+-0.95 VDD)
lie inside it. The offset of the best-fit line is -0.76 LSB at tt (-1.00 to -0.76 LSB over the
corners), about the half LSB of the floor and the comparator's residue after trim.

## Results

Every figure in this section, unless it names another run, was printed by the CI run of commit
5a5332c: `.ci/run` on a clean clone with an empty `HOME`, which runs `signoff run
signoff/trimsar.toml` and `signoff run signoff/sar_dac.toml`. The setup slacks come from the CI run
of commit b88ea0e, which gave the flow's constraint file the comparator's decision time at the
slow corner; that run gave every other row and planted-fault figure the same as the run of
5a5332c, and the commits after it change only the documents. The view column says what each
bench simulates:

- *extracted array*: the DAC array from the Magic extraction of its layout (capacitance only),
  with the sampling switches and the comparator from their schematics;
- *schematic*: the block alone from its schematic;
- *model*: the real-number model, with every parameter taken from block simulations (extracted
  array) at the same corner;
- *RTL* and *routed*: the logic in simulation, and the stock flow's routed layout of it.

Corners: tt is typical models at 1.2 V and 27 C, ss_cold is slow at 1.08 V and -40 C, ff_hot is
fast at 1.32 V and 85 C, with the specification's capacitor and resistor corners.

| Row | Limit | Worst figure | At | tt | ss_cold | ff_hot | View | Bench |
|---|---|---|---|---|---|---|---|---|
| `codes_typical`, INL of the eight DC codes | at most 1.0 LSB | 0.49 LSB | tt | 0.49 | | | extracted array | `converter` |
| `codes`, INL of the eight DC codes | at most 1.0 LSB | 0.49 LSB | tt | 0.49 | 0.34 | 0.00 | extracted array | `converter` |
| `gain_error` | reported | +1.56% | ff_hot | +1.47% | +1.35% | +1.56% | extracted array | `converter` |
| `offset` | reported | -1.00 LSB | ff_hot | -0.76 | -0.91 | -1.00 | extracted array | `converter` |
| `plate_headroom`, least distance of a top plate inside the rails while the bits are decided (own row) | at least 0 mV | 7.98 mV | ss_cold | 8.58 | 7.98 | 9.48 | extracted array | `converter` |
| `power_transistors`, analog supply, mean over the eight DC inputs | at most 300 nW at tt (stretch) | 194.7 nW | tt | 194.7 | 164.0 | 303.6 | extracted array | `converter` |
| `control_power` | reported | 381.3 nW | typical library | | | | routed | `flow` |
| `power_nw` (goal), analog and control | at most 1000 nW | 576.0 nW | tt | 576.0 | | | extracted array and routed | `converter`, `flow` |
| `sampled_value`, 10 kOhm source | at most 0.5 LSB | 0.085 LSB | ff_hot | 0.047 | 0.021 | 0.085 | extracted array | `sampler` |
| `switch_stress`, supply less the largest terminal span | at least 0 mV | -1.77 mV | ss_cold | -1.26 | -1.77 | -1.60 | extracted array | `sampler`, **missed, out of reach, pending** |
| `droop`, 2.5% and 5% from either rail | at most 1.0 LSB | 0.031 LSB | ff_hot | 0.003 | 0.009 | 0.031 | extracted array | `droop` |
| `offset_trimmed`, 20 samples, -40, 27 and 85 C | at most 4.0 mV | 2.23 mV | tt, 85 C, sample 12 | 1.85 at -40 C, 1.20 at 27 C, 2.23 at 85 C | | | schematic | `comparator` |
| `offset_untrimmed`, 20 samples at 27 C | reported | 6.01 mV | tt, sample 10 | mean -1.61, sigma 2.69 | | | schematic | `comparator` |
| `comparator_noise`, a .noise estimate | reported | 180 uV | ff_hot | 146 | 118 | 180 | schematic | `comparator_noise` |
| `sndr`, sine near Nyquist at -0.5 dBFS | at least 55 dB | 61.33 dB | ff_hot | 61.48 | 61.52 | 61.33 | model | `model` |
| `sndr_stretch` | at least 58 dB (stretch) | 61.33 dB | ff_hot | 61.48 | 61.52 | 61.33 | model | `model` |
| `model_agreement`, worst code difference on the eight DC inputs | at most 1 LSB | 1 LSB | ff_hot | 0 | 0 | 1 | model against extracted array | `converter` |
| `trim_tester_transistors`, 20 samples | at most 1 code | 0 codes | tt | 0 in every sample | | | schematic comparator through d_cosim | `trim_tester` |
| `trim_tester_model`, 20 samples | at most 1 code | 1 code | tt, sample 2 | 0 in 11 samples, 1 in 9 | | | model | `trim_tester` |
| `logic_bench` | 0 failures | 0 of 1,035 conversions | | | | | RTL | `logic` |
| `logic_reset` | 0 unknown outputs | 0 | | | | | RTL | `logic` |
| `flow_routing` | 0 violations | 0 | | | | | routed | `flow` |
| `setup_slack`, slow and fast libraries, 5% derate | at least 0 ns | 1865.021 ns | slow library | | | | routed | `flow` |
| `hold_slack`, slow and fast libraries, 5% derate | at least 0 ns | 0.164 ns | fast library | | | | routed | `flow` |
| `dnl_msb`, mean +- 3 sigma of 20 samples | within +-0.5 LSB | -0.38 LSB | tt | -0.38 to +0.36 | | | extracted array | `dac` (`sar_dac.toml`) |

The flow's other library gives a setup slack of 1865.772 ns (fast) and a hold slack of 0.397 ns
(slow), in the CI run of commit b88ea0e. The worst setup path ends at the comparator's decision,
which the constraint file expects about 2.3 us after the strobe rises at the slow corner (the
comparator schematic's own figure); the flip-flops take it 4.17 us after that edge.
`signoff run signoff/sar_dac.toml` also passes the kit's DRC deck with no violation, LVS
with 2,092 devices and 24 ports matched, and the extraction (2,905 fF of wiring). All four planted
faults are caught in the same run: the sampling device on thin oxide by `droop` (2.06 LSB at
ff_hot), a bit 8 unit wired to bit 9 by `dnl_msb` (2.36 LSB), the comparator's input pair drawn
ten times wide by `sndr` (48.5 dB at ff_hot), and the decision written into the bit below by
`logic_bench` (2,054 failures).

`switch_stress` is the one locked row missed. The sign-off reads its three recorded attempts and
prints it as unmet and out of reach, and it stands on the pending list with its best figure, so the
run ends SIGNOFF OPEN. What is left is the switch's own logic edges, which kick a node about 1 to
2 mV past its rail while a device on it holds the other rail (worst on `XMar` and `XMcas`). These
figures and that cause hold only for an input that is still while the switches are on: the
`sampler` bench steps its inputs while the switches are off. An input that moves while the
switches are on fails the row by far more. The boost capacitor's lower plate (`well`) follows the
input only through the weak `XMin`, so for a while after a fast step the boosted gate keeps the
old input's level (a transistor run of the whole converter outside the project's benches, not
repeated here). No bench of the project applies such an input, so no figure of it is given. With
bit 9's PMOS at 1.5 um the preset had lifted a top plate up to 15 mV past VDD before the boosted
gate rose (-14.66 mV at ff_hot in the CI run of commit 893fb76); at 1.35 um it no longer lifts the
array with its edge.

`plate_headroom` is a row of our own, outside the locked limits: the least distance of either top
plate inside the rails from the end of sampling to the next preset, over the eight inputs, the
two at +-0.5 VDD, two 1% from each rail and two half an LSB either side of zero. The last four are
converted for the top-plate extremes alone. The inputs 1% from a rail set the figure, since their
plates sit about 12 mV from the rail and the MSB step moves them 3 to 4 mV nearer. The preset after
such an input still takes a top plate 35 to 55 mV outside the rails before the sampling switch
closes (short deck of the core on the extracted array, not a bench), which is on the pending list.

Other figures of the same runs:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Trim code found at 27 C | 15 | 15 | 15 | `converter` |
| Codes at +0.5 and -0.5 VDD | 771, 251 | 771, 252 | 771, 251 | `converter` |
| Codes at +0.98 and -0.98 VDD | 1020, 2 | 1020, 3 | 1021, 1 | `converter` |
| Codes at +0.5 and -0.5 LSB | 512, 511 | 512, 511 | 512, 511 | `converter` |
| Top plates while the bits are decided | 8.6 to 1190.1 mV | 8.0 to 1070.7 mV | 9.5 to 1309.6 mV | `converter` |
| Model's code edges about the eight transistor codes | 0.07 to 0.95 LSB | 0.33 to 0.93 LSB | 0.39 to 1.03 LSB | `converter` |
| First sample after reset, from discharged boost capacitors | 0.026 LSB | 0.007 LSB | 0.082 LSB | `sampler` |
| Sampling time constant at low, middle and high input | 0.140, 0.143, 0.146 us | 0.162, 0.174, 0.184 us | 0.124, 0.126, 0.128 us | `sampler` |
| Switch on-resistance, worst | 9.3 kOhm | 12.4 kOhm | 8.3 kOhm | `sampler` |
| Comparator input pair current and gm/Id | 347 nA, 35.5 | 13.7 nA, 69.2 | 721 nA, 27.3 | `comparator_noise` |
| Comparator integration time before the latch | 54 ns | 1165 ns | 25 ns | `comparator_noise` |
| ENOB of the model near Nyquist | 9.92 | 9.93 | 9.90 | `model` |

The comparator bench reads 0.26 to 1.70 pA drawn from either input over its 20 samples at -40, 27
and 85 C. Its leak deck integrates trapezoidally over one clock, and a 100 GOhm leak planted on a
comparator pin reads within 0.75 pA (design failures notes); the earlier Gear deck read 4.4 to
7.1 pA, most of it a numerical remainder of the kickback. The tester's search on the model lands
one code from the bench's search in 9 of the 20 samples, against 7 before the model took the bend
of the offset with the trim code. In the one sample followed through (sample 2), the model's
offset at the code in question lay within two noise sigmas of zero, so its noisy decision could
flip where the noiseless bench search did not; the other samples were not followed through.

### Linearity of the model

From `make linearity LINEARITY_JOBS=7` (model, every parameter from the sample's own block
simulations on the extracted array at its corner), run on the sources of commit 5a5332c; the
figures are in each sample's `command.log` under `build/linearity/runs` of that run. Each of the 20
mismatch samples at each corner finds its own trim code at 27 C, converts the 2,048-point sine
near Nyquist at -0.5 dBFS with its own noise seed, and a code-density ramp of 65,536 steps over
+-VDD (64 steps a code).

| Corner | Samples | SNDR, lowest to highest | Mean SNDR | Worst INL | Worst DNL | Missing codes | Trim codes |
|---|---|---|---|---|---|---|---|
| tt | 20 | 61.22 to 61.48 dB | 61.34 dB | 0.19 LSB | 0.27 LSB | 0 | 11 to 19 |
| ss_cold | 19 | 61.08 to 61.46 dB | 61.35 dB | 0.20 LSB | 0.18 LSB | 0 | 12 to 19 |
| ff_hot | 20 | 61.16 to 61.50 dB | 61.31 dB | 0.20 LSB | 0.21 LSB | 0 | 10 to 20 |

Every sample that ran meets the specification's 55 dB and the 58 dB stretch. Sample 10 at ss_cold
gave no figure: the comparator offset deck of its model parameters stopped with "timestep too
small" in the comparator's tail node while the latch regenerated, once in each of its three
attempts, so the target failed and the collected table was not written. That sample is a listed
miss (design failures notes, pending list). The worst DNL lies inside the `dac` bench's -0.38 to
+0.36 LSB (3 sigma at the MSB, 20 samples at tt, extracted array). The ramp resolves a code width
to 1/64 LSB, and the comparator noise (0.06 LSB rms, about four ramp steps) blurs each code edge,
so a part of the DNL shown is the noise's. The run took 16,566 s of CPU over its 59 samples (about
280 s a sample) and 44 minutes on 7 cores.

## Power

All at 10 kS/s (120 kHz clock), typical corner, 1.2 V, 27 C. The analog figures are the mean
over the eight DC inputs of the `converter` bench (its power window spans their eight
conversions). The energy of a conversion depends on its input, so a single conversion can draw
more or less than this mean.

| Block | Power | View | Run |
|---|---|---|---|
| Sampling switches, both, with their boost circuits | 15.0 nW | extracted array | `make power-blocks` |
| DAC drivers, with the charge of the array | 160.3 nW | extracted array | `make power-blocks` |
| Comparator with its trim | 19.4 nW | extracted array | `make power-blocks` |
| Analog total | 194.7 nW (194.7 nW in the CI run's `converter` bench) | extracted array | `make power-blocks` |
| Control logic, sequential (28 flip-flops) | 235.3 nW | routed, typical library | CI run, `flow` |
| Control logic, combinational | 95.6 nW | routed, typical library | CI run, `flow` |
| Control logic, clock tree | 50.3 nW | routed, typical library | CI run, `flow` |
| Control logic, total (leakage 33.2 nW included above) | 381.3 nW | routed, typical library | CI run, `flow` |
| **Macro** | **576.0 nW** (goal at most 1000 nW) | | CI run, `power_nw` |

The analog split comes from `make power-blocks`, run on the sources of commit 5a5332c (15.02, 160.33
and 19.37 nW, against 15.0, 160.3 and 19.4 nW on those of commit 893fb76 with the 1.5 um bit 9
PMOS): the `power_blocks` bench of `datasheet/trimsar.toml`
repeats the converter bench at tt (same trim search, inputs and 800 us window) with the switches,
the DAC and the comparator each on a supply source of its own, and nothing left on the core's own
supply pin. The sum is 0.02 nW below the CI run's 194.74 nW; the two decks differ only in the supply
sources and the measures. The DAC takes 82% of the analog power: 16.0 pJ a conversion for both
sides, 1.6 times the C VDD^2 of one side's 6.91 pF (9.95 pJ).

The control power is OpenSTA's at the typical library with the activity of the logic bench at 120
kHz: the VCD gives the activity of the 36 ports and the RTL bits give the 28 flip-flop outputs, and
the rest is propagated. The kit's flip-flops carry both unconditional and state-dependent
internal-power groups on the clock pin, and OpenSTA seems to add the two: a trial run with the
unconditional groups taken out of a copy of the library read 273 nW instead of 381 nW, so 381 nW is
taken as the high side. Most of it is the 28 flip-flops clocked at 120 kHz; there is no clock gating
(see the design failures notes). At ff_hot the analog power is 303.6 nW (the same mean). The
macro's power on fast silicon at 85 C is not reported: the flow reports power at the typical
library alone, the kit's fast library is at 1.32 V and -40 C, and none is at fast silicon and
85 C, where the control logic's leakage rises steeply.

## Area

| Part | Area | Source |
|---|---|---|
| DAC array, both halves with their drivers | 32,270 um2 (about 245 by 132 um) | drawn, `signoff run signoff/sar_dac.toml` (`sar_dac.area_um2`) |
| Control logic, core of the stock flow | 10,288 um2 (2,734 um2 of cells at 27% utilisation; die 20,804 um2 with the 20 um ring margin) | routed, CI run, `flow` |
| Two sampling switches | 5,654 um2 | estimate, `doc/area_estimate.py` |
| Comparator with its trim | 1,148 um2 | estimate, `doc/area_estimate.py` |
| **Total** | **about 49,400 um2 (0.049 mm2)** | the sum, before the blocks are placed together |

The switches and the comparator are not drawn. `doc/area_estimate.py` reads their xschem
netlists and gives each device its drawn size, 0.5 um of margin on every side and 0.62 um a
finger for contacts, then multiplies by 2.5 for wells, guard rings and wiring. The twelve
MIM capacitors of each switch take 1,037 of its 1,131 um2 of devices.


## Model

The real-number model (`model/trimsar_model.sv` with `model/comparator_model.sv`) follows the
charge on each top plate. It runs the same `rtl/sar_logic.sv` with the same `dac_p` and `dac_n`
mapping as the circuit, so a circuit of the wrong sign can't agree with it. Every parameter comes
from block simulations at the corner of the run, through the same kit header and netlist as the
transistor benches (extracted array), and none is shared between benches.

| Parameter | Meaning | Taken from |
|---|---|---|
| `weight_p_k`, `weight_n_k` | capacitance of bit k on each side | plate steps of the DAC on the core, one bit at a time |
| `terminating_*`, `parasitic_*` | terminating unit and every other top-plate capacitance | a known charge pushed into each top plate |
| `tau_low_us`, `tau_mid_us`, `tau_high_us` | sampling time constant near each rail and at mid-supply, with a 10 kOhm source | the `sampler` deck |
| `droop_*` | exponential fit of droop against input | the `droop` deck at 2.5%, 5% and 10% from each rail |
| `comparator_offset_zero_v`, `comparator_trim_weight_v_k` | offset at trim code 0 and the step of each trim bit | bisection on the transistor comparator |
| `comparator_trim_curvature_v` | bend of the offset with the square of the trim code, beyond the sum of the single-bit steps | bisection at trim code 15 against the sum of its bits' steps |
| `comparator_noise_v` | input-referred noise, a .noise estimate | the `comparator_noise` deck |

The comparator noise is drawn from a Gaussian with a fixed seed. ngspice has no periodic noise
analysis, so the noise is an estimate from `.noise` and is labelled as one.

The parameters of the CI run of 5a5332c (`model` bench, extracted array), as the model read them:

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Unit weight, P and N | 6.748, 6.745 fF | 7.344, 7.340 fF | 6.151, 6.146 fF |
| Bit 9 against 512 units, P and N | 1.0000, 1.0000 | 1.0000, 1.0000 | 1.0001, 0.9999 |
| Other top-plate capacitance, P and N | 102.8, 102.9 fF | 103.3, 103.1 fF | 103.3, 101.9 fF |
| Gain g of the transfer function | 1.0149 | 1.0137 | 1.0164 |
| Sampling time constant at low, middle and high input | 0.140, 0.143, 0.146 us | 0.162, 0.174, 0.184 us | 0.124, 0.126, 0.128 us |
| Droop over a conversion near the low and high rail | +0.004, -0.002 LSB | +0.007, -0.011 LSB | +0.024, -0.032 LSB |
| Comparator offset at trim code 0 | +19.59 mV | +14.62 mV | +23.62 mV |
| Trim bit weights, bit 0 to bit 4 | -1.33, -2.64, -5.21, -10.31, -20.20 mV | -1.06, -1.96, -3.94, -7.66, -15.09 mV | -1.59, -3.20, -6.28, -12.40, -24.28 mV |
| Trim curvature, and its bend at code 15 | 3.85 uV, +0.54 mV | 3.18 uV, +0.45 mV | 4.18 uV, +0.59 mV |
| Trim code from the search at 27 C | 15 | 15 | 15 |
| Comparator noise, a .noise estimate | 146 uV | 118 uV | 178 uV |

The trim curvature is in volts a code squared, and the bend at a code is the curvature times the
code's square less the squares of its set bits (140 at code 15).

An LSB is 2 VDD / 1024, 2.34 mV at 1.2 V. The comparator noise, 146 uV or 0.06 LSB rms at tt,
adds little to the quantisation noise of 0.29 LSB rms: an ideal 10-bit quantizer gives 61.5 dB at
-0.5 dBFS, and the model 61.3 to 61.5 dB at the three corners.

## Plots

`doc/plot_datasheet.py` writes the first four plots from the runs named under each;
`doc/plot_layout.py` writes the array's picture from the GDS of `make layout`, and
`doc/plot_schematics.py` the schematic figures from xschem's own SVG export of each leaf.

![Comparator offset before and after trim](figures/comparator_offset.png)

Comparator input offset of the 20 mismatch samples at tt: untrimmed at 27 C, and with the trim
code of the search at 27 C held at -40, 27 and 85 C; the dashed lines are the 4 mV limit of
`offset_trimmed` (schematic, `comparator` bench of the CI run of 5a5332c).

![Model spectrum near Nyquist](figures/model_spectrum_tt.png)

Spectrum of 2,048 model conversions of a sine of 1,019 cycles (4.98 kHz) at -0.5 dBFS, at tt
(model, `model` bench of the CI run of 5a5332c).

![Model INL and DNL over 20 samples](figures/model_linearity_tt.png)

DNL and INL of the 20 mismatch samples of the model at tt from a code-density ramp (model,
`make linearity` on the sources of commit 5a5332c).

![Drawn DAC array](sar_dac_layout.png)

The drawn DAC array: each half holds 32 by 32 units of 2 x 2 um cap_cmim at a 3.5 um pitch in a
ring of dummy units, with its eleven drivers in a row below; the N half mirrors the P half (drawn,
`make layout`).

Leaf schematics (xschem):

![Bootstrapped sampling switch](figures/bootstrap_switch_schematic.png)

![StrongARM comparator](figures/comparator_schematic.png)

![Offset trim](figures/offset_trim_schematic.png)

![DAC driver](figures/dac_driver_schematic.png)

![DAC driver of bit 9](figures/dac_driver_msb_schematic.png)

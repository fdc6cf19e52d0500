# trimsar

trimsar is a 10-bit, 10 kS/s differential SAR ADC hard macro on IHP SG13G2 for a battery-powered
tag that logs a strain or pressure bridge for ten years on one cell. The supply (1.08 to 1.32 V)
is also the reference, so a code is the differential input as a fraction of VDD and tracks the
bridge ratiometrically. The comparator offset is trimmed once by the tester at 27 C through five
static pins. The converter follows the top-plate-sampling SAR with MSB preset of "A 53-nW 9.1-ENOB
1-kS/s SAR ADC in 0.13-um CMOS for Medical Implant Devices" (Sections II and III), with
bootstrapped sampling switches, a StrongARM comparator and an offset trim added.

```
 inp ─[bootstrap_switch]─┬─ top_p ───────────┐
                         │                   │   ┌────────────┐  decision  ┌───────────┐
                    [sar_dac P half]         ├──>│ comparator │───────────>│           │── data[9:0]
                     drivers ← dac_p[9:0]    │   │ + offset   │<── strobe ─│ sar_logic │── valid
                    [sar_dac N half]         │   │   trim     │            │           │<── clk, rst_n
                     drivers ← dac_n[9:0]    │   └────────────┘            │           │
 inn ─[bootstrap_switch]─┴─ top_n ───────────┘        ^ trim[4:0]          │           │
            ^ sample ───────────────────────────────────────────────────── │           │
                                                                          └───────────┘
```

## Results

The datasheet (`doc/datasheet.md`) holds the ports, pin timing, transfer function and input range,
every row with its figure, power by block, area, the model's parameters and linearity, and the
plots. Its row table is repeated here. Every figure comes from the CI run of commit 5a5332c
(`.ci/run` on a clean clone with an empty `HOME`, the shared folder beside it) unless it names
another run, but the setup slack, which comes from the CI run of commit b88ea0e. That commit gave
the constraint file the comparator's decision time at the slow corner, and its run gave every other
figure of the table and of the four planted faults the same as the run of 5a5332c; the commits
after it change only the documents. *Extracted array* is the Magic extraction of the drawn DAC array (capacitance only)
with the switches and the comparator from their schematics; the sign-off report labels these rows
"on the schematic", although the array in each run is the extraction. *Model* rows take every
parameter from block simulations of the extracted array at the same corner.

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

`switch_stress` is the one locked row missed. The sign-off reads its three recorded attempts and
prints it as unmet and out of reach, and it stands on `signoff/pending` with its best figure, so
the sign-off of the macro ends SIGNOFF OPEN, and that of the drawn array SIGNOFF PASS. All four
planted faults (`tests/faults/`) are caught. `plate_headroom` is a row of our own, outside the
locked limits.

The best figures of `switch_stress`, and their cause, the switch's own logic edges, hold only for
an input that is still while the switches are on: the `sampler` bench steps its inputs while the
switches are off. An input that moves while the switches are on fails the row by far more; the
datasheet's results give the cause. No bench of the project applies such an input, so no figure
of it is given.

The analog power is the mean over the conversions of the eight DC inputs of the `converter` bench;
the energy of a conversion depends on its input. The macro's power is given at tt, 1.2 V and 27 C
alone: the flow reports the control logic's power at the typical library only, and the macro's
power on fast silicon at 85 C, where the control logic's leakage rises steeply, is not reported.

The bit 9 driver's PMOS is 1.35 um wide (it was 1.5 um). The wider device lifted the whole floating
array with its edge, because bits 8 to 0 hang on minimum inverters, so a top plate passed VDD by
about 13 mV at the MSB step of an input just below zero and by up to 20 mV at the preset
(`switch_stress` read -14.66 mV at ff_hot). In converter runs of the same circuit made while the driver was
sized, the MSB step of an input half an LSB below zero stayed 14.1 mV (ff_hot) to 32.7 mV (tt)
inside VDD (extracted array), and the least headroom comes from the inputs 1% from a rail, which the converter bench converts for the
top-plate extremes alone, with those half an LSB either side of zero. After an input 1% from a
rail the preset still takes a top plate 35 to 55 mV outside the rails before the sampling switch
closes (a short deck of the core, not a bench); this is on the pending list.

Codes of the eight DC inputs at tt after the trim search (trim code 15), from the `converter`
bench of the same run, on transistors and on the model with the run's own parameters, and where
each input lies between the model's two code edges of the transistor code (0 to 1 LSB where the
two agree):

| Differential input (fraction of VDD) | -0.95 | -0.90 | -0.55 | -0.15 | +0.05 | +0.40 | +0.90 | +0.95 |
|---|---|---|---|---|---|---|---|---|
| Code, transistors | 18 | 44 | 225 | 433 | 537 | 719 | 979 | 1005 |
| Code, model | 18 | 44 | 225 | 433 | 537 | 719 | 979 | 1005 |
| Distance from the model's lower edge (LSB) | 0.07 | 0.07 | 0.95 | 0.79 | 0.69 | 0.57 | 0.39 | 0.39 |

The eight inputs lie on a 0.05 VDD grid, and a gain of 520 codes a VDD maps that grid onto whole
codes, so their INL says only that they fall near one line. The full linearity comes from the
model (`make linearity`, in the datasheet). The distances span 0.07 to 0.95 LSB at tt, 0.33 to
0.93 LSB at ss_cold and 0.39 to 1.03 LSB at ff_hot, where the +0.95 VDD input lies 0.03 LSB past
the model's edge. Before the model took the bend of the comparator offset with the trim code, the
transistor codes sat 0.12 to 0.62 LSB below the model's edges at every corner. What is left is a
gain difference of about 0.07% that no block bench measures yet (see the design failures notes).

### Drawn array

Each half holds 32 by 32 units of 2 x 2 um cap_cmim at a 3.5 um pitch in a ring of dummy units
on VSS, with its eleven drivers in a row below. Bits 9 to 5 fill whole rows in common centroid
about the middle row, and bits 4 to 0 with the terminating unit share the row beside the
drivers, centred along it ("A 53-nW 9.1-ENOB 1-kS/s SAR ADC in 0.13-um CMOS for Medical Implant
Devices", Section III-A). The N half is the mirror image of the P half. The top plates are a
TopMetal1 mesh over the units, and the bottom plates reach their drivers on Metal4 and Metal3.

![Drawn DAC array](doc/sar_dac_layout.png)

The picture is written by `doc/plot_layout.py` from the GDS that `make layout` builds.

| Figure | Value |
|---|---|
| Area | 32,270 um2 (about 245 by 132 um) |
| Extracted wiring capacitance, all nets | 2,905 fF |
| Top-plate capacitance to ground, P and N | 53.7 to 53.9 fF each, within 0.14 fF of each other |
| Differential input at which the codes reach 0 and 1023 (bench load of 20 fF a side for the switch and comparator) | +-0.988 VDD |
| DNL at the MSB, nominal | -0.004 to +0.007 LSB at tt, ss_cold, ff_hot and the five crossings (with the 1.5 um bit 9 PMOS) |

The top-plate figures and the input range come from the `dac` bench at tt over its 20 samples in
the CI run of commit 5a5332c, and the nominal DNL from the same bench in the last `make crossings`,
which ran before bit 9's PMOS was narrowed to 1.35 um and was not repeated (both extracted). The parasitic is
0.8% of the array against the 2% budget.

`signoff run signoff/sar_dac.toml` ends in SIGNOFF PASS: zero errors in the kit's DRC deck, an
LVS match of 2,092 devices and 24 ports, and `dnl_msb` met on the extraction. Our own script
(`make rules`) measures LU.b and the wide-metal spacing rules on the GDS and finds no violation.

### Run time

The whole `.ci/run` on a clean clone of commit b88ea0e, with the shared folder beside it and an
empty `HOME`, took 17 min 48 s of wall time and 5,830 s of CPU (5,760 s user, 70 s system) on 8
cores; its spec group took 627 s of wall time and its three converter faults 354 s. The bench
figures below come from the run of commit 5a5332c, whose benches are the same.

The whole `.ci/run` on a clean clone of commit 5a5332c, with the shared folder beside it and an
empty `HOME`, took 18 min 55 s of wall time and 5,969 s of CPU (5,897 s user, 71 s system) on 8
cores, against the 8,000 s that lets it finish within 120 minutes on two cores. The sign-off's spec
group took 648 s of wall time and its three converter faults 399 s; the drawn array's checks took
under a minute. In that run one `converter` bench took 565 s of CPU at tt, 644 s at ss_cold and
548 s at ff_hot, one `model` bench 176, 179 and 169 s, the 20 runs of the `trim_tester` bench
834 s in all (37 to 50 s each), the 80 runs of the `comparator` bench about 740 s (9.2 s each on
average, from their run folders' times), and the stock flow 83 s.

The CI run of commit 568e368 had taken 32 min 52 s and 12,632 s of CPU, most of it the comparator
bench (about 65 s a run) and the trim tester (about 235 s a run). Two thirds of each comparator
deck went into the 2,048 cap_cmim units of the extracted array. The comparator decks now load the
inputs with the array reduced to one cap_cmim from each top plate to each rail, checked against the
full array at the start of every trim search, and the searches are shorter (see the design
failures notes, Run time). An earlier run, of commit e877348, in which the droop deck still ran without its repeat after a
timestep stop, failed when a planted fault's droop deck gave no figure, after 6,263 s of CPU. The drc check of the
drawn array took 7 s of wall time in the CI run, lvs 2 s and pex 2 s. `make linearity` took
16,550 s of CPU and about 40 minutes of wall time on 7 cores of an earlier machine.

## Ports

| Port | Direction | Description |
|---|---|---|
| `inp`, `inn` | analog in | differential input, 0 to VDD each, common mode VDD/2 |
| `vdd`, `vss` | supply | 1.08 to 1.32 V, also the reference |
| `clk` | in | 120 kHz for 10 kS/s, 12 clocks a conversion |
| `rst_n` | in | asynchronous reset, active low; the first conversion after reset only charges the switches |
| `trim[4:0]` | in | static comparator offset trim, about 1.3 mV a step at tt; code 15 nulls the offset of typical silicon |
| `data[9:0]` | out | offset binary, 512 at zero differential input |
| `valid` | out | high for one clock when `data` is loaded |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf schematics, the generated DAC array (`sar_dac.py` writes `sar_dac.spice`) and the hand-written core `trimsar_core.spice` |
| `rtl/` | `sar_logic.sv` and the d_cosim wrapper used in transistor benches |
| `model/` | the real-number SystemVerilog model (`trimsar_model.sv`, `comparator_model.sv`), which runs `rtl/sar_logic.sv` |
| `tb/` | the logic bench, the reset test and the tester's trim search (`trim_tester.sv`) |
| `flow/` | `config.mk` and the SDC of `sar_logic` for the stock OpenROAD flow in `$FLOW_HOME` |
| `layout/` | Magic Tcl script of the DAC array (`make layout` writes `build/layout/sar_dac.gds`) |
| `crossings/` | configurations of the corner crossings, run by `make crossings` outside CI |
| `linearity/` | configuration of the model's linearity over mismatch, run by `make linearity` outside CI |
| `datasheet/` | configuration of the power split by block, run by `make power-blocks` outside CI |
| `benches/` | ngspice decks and command benches |
| `trimsar/` | measurement code of the command benches (best fit, power, trim search, offset search, reduced array load, model parameters, spectrum) and the layout rule script |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, own test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design failures, the recorded attempts of `switch_stress` (`doc/attempts/`), corner crossings, and the figures (`doc/figures/`, the layout picture) with the scripts that write them |

## Use

The tools are ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic, Yosys, OpenROAD with the
stock flow in `$FLOW_HOME`, KLayout, Python 3 with pytest, numpy and the klayout module, the IHP
SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which the project needs and does
not contain. Only a run whose last line is SIGNOFF PASS is signed off.

Convert the eight DC inputs at the typical corner and print the codes:

    make convert

Draw the DAC array and measure the layout rules on it:

    make layout rules

Run the tests (netlists, layout, unit tests, layout rules, then `signoff run` on both
configurations):

    make test

Run each block's shortest bench at the corner crossings, outside CI (about 10 minutes on three
cores, recorded in `doc/crossings.rst`):

    make crossings

Measure the model's INL, DNL and SNDR over 20 mismatch samples at each corner, and the analog
power by block at tt, outside CI (recorded in the datasheet):

    make linearity LINEARITY_JOBS=7
    make power-blocks

Write the datasheet's plots from a sign-off run and the linearity run:

    python3 doc/plot_datasheet.py offset build/signoff/trimsar
    python3 doc/plot_datasheet.py spectrum build/signoff/trimsar tt
    python3 doc/plot_datasheet.py linearity build/linearity tt

CI runs `.ci/run`, which installs what it uses, prints `signoff/pending` and calls `make test`.

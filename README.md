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

The DAC array is drawn (`layout/sar_dac.tcl`), and every bench simulates its Magic extraction
(capacitance only) with the sampling switches and the comparator from their schematics. The
table of the sign-off report labels these rows "on the schematic", although the array in each
run is the extraction. The model is not built, so no figure comes from it. Each figure was printed by
`signoff sim signoff/trimsar.toml BENCH --corner CORNER` (for the array,
`signoff sim signoff/sar_dac.toml dac --corner tt`, 20 samples) on the sources of this revision.
These are the benches that `signoff run` judges in CI, with the same seeds.

Codes of the eight DC inputs at tt after the trim search (trim code 15), from the `converter`
run at tt:

| Differential input (fraction of VDD) | -0.95 | -0.90 | -0.55 | -0.15 | +0.05 | +0.40 | +0.90 | +0.95 |
|---|---|---|---|---|---|---|---|---|
| Code | 18 | 44 | 225 | 433 | 537 | 719 | 979 | 1005 |

The same run gives 771 at +0.5 VDD and 251 at -0.5 VDD, and the top plates stay between 27 and
1172 mV while the bits are decided.

The eight inputs lie on a 0.05 VDD grid, and a gain of 520 codes a VDD maps that grid onto whole
codes. A small INL of the eight codes therefore says only that they fall near one line. The
converter's full linearity will come from the model.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| `codes_typical`, INL of the eight codes | at most 1.0 LSB | 0.49 | | | `converter` | met |
| `codes`, INL of the eight codes | at most 1.0 LSB | 0.49 | 0.34 | 0.00 | `converter` | met |
| `gain_error` | reported | +1.47% | +1.35% | +1.56% | `converter` | reported |
| `offset` | reported | -0.76 LSB | -0.91 LSB | -1.00 LSB | `converter` | reported |
| `power_transistors`, analog supply power | at most 300 nW at tt (stretch) | 205 nW | 172 nW | 316 nW | `converter` | met at tt |
| `sampled_value` | at most 0.5 LSB | 0.050 | 0.019 | 0.086 | `sampler` | met |
| `switch_stress`, supply less the largest terminal span | at least 0 mV | -1.31 | -11.17 | -14.66 | `sampler` | missed, out of reach, pending |
| `droop`, 2.5% and 5% from either rail | at most 1.0 LSB | 0.003 | 0.009 | 0.031 | `droop` | met |
| `offset_trimmed`, worst of 20 samples at tt | at most 4.0 mV | 1.82 at -40 C, 1.19 at 27 C, 2.21 at 85 C | | | `comparator` | met |
| `offset_untrimmed`, 20 samples at tt, 27 C | reported | worst 6.00 mV, sigma 2.69 mV | | | `comparator` | reported |
| `comparator_noise`, a .noise estimate | reported | 146 uV | 118 uV | 180 uV | `comparator_noise` | reported |
| `dnl_msb`, mean +- 3 sigma of 20 samples at tt | within +-0.5 LSB | -0.35 to +0.27 LSB | | | `dac` | met |

The rows of the model, the trim tester, the logic bench and the control-logic flow have no
bench yet and stand on `signoff/pending` with every other part not built. The power row is
judged at tt alone. The analog power rose from 160 to 205 nW at tt when the drawn array replaced
the schematic's wire estimates, because neighbouring rows of bottom plates couple by up to
340 fF (see the design failures notes).

Other figures of the same runs:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| First sample after reset, from discharged boost capacitors | 0.024 LSB | 0.005 LSB | 0.078 LSB |
| Sampling time constant at low, middle and high input | 0.140, 0.144, 0.146 us | 0.162, 0.174, 0.183 us | 0.124, 0.126, 0.128 us |
| Switch on-resistance, worst | 9.3 kOhm | 12.4 kOhm | 8.3 kOhm |

The comparator bench at tt reads 4.4 to 7.1 pA drawn from either input over its 20 samples at -40, 27 and 85 C.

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
| DNL at the MSB, nominal | -0.004 to +0.007 LSB at tt, ss_cold, ff_hot and the five crossings |

The top-plate figures and the input range come from the `dac` bench at tt over its 20 samples,
and the nominal DNL from the same bench in `make crossings` (both extracted). The parasitic is
0.8% of the array against the 2% budget.

`signoff run signoff/sar_dac.toml` ends in SIGNOFF PASS: zero errors in the kit's DRC deck, an
LVS match of 2,092 devices and 24 ports, and `dnl_msb` met on the extraction. Our own script
(`make rules`) measures LU.b and the wide-metal spacing rules on the GDS and finds no violation.

### Run time

The drc check of the drawn array takes 14.0 s of wall time (19.7 s of CPU), lvs 2.7 s and pex
2.4 s (one run each, 2 cores). Magic extracted a 64-unit trial in 0.58 s before the whole array
was drawn. One `converter` run takes 399 s of CPU at tt, 471 s at ss_cold and 371 s at ff_hot
with the extracted array. The whole `.ci/run` on a clean clone of commit 9087ea1 with an empty
`HOME` took 19 min 50 s of wall time and 8,380 s of CPU (8,320 s user, 59 s system) on 8 cores,
within the 30 minutes that CI may take.

## Ports

| Port | Direction | Description |
|---|---|---|
| `inp`, `inn` | analog in | differential input, 0 to VDD each, common mode VDD/2 |
| `vdd`, `vss` | supply | 1.08 to 1.32 V, also the reference |
| `clk` | in | 120 kHz for 10 kS/s, 12 clocks a conversion |
| `rst_n` | in | asynchronous reset, active low; the first conversion after reset only charges the switches |
| `trim[4:0]` | in | static comparator offset trim, offset binary, 16 near zero |
| `data[9:0]` | out | offset binary, 512 at zero differential input |
| `valid` | out | high for one clock when `data` is loaded |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | xschem leaf schematics, the generated DAC array (`sar_dac.py` writes `sar_dac.spice`) and the hand-written core `trimsar_core.spice` |
| `rtl/` | `sar_logic.sv` and the d_cosim wrapper used in transistor benches |
| `layout/` | Magic Tcl script of the DAC array (`make layout` writes `build/layout/sar_dac.gds`) |
| `crossings/` | configurations of the corner crossings, run by `make crossings` outside CI |
| `benches/` | ngspice decks and command benches |
| `trimsar/` | measurement code of the command benches (best fit, power, trim search) and the layout rule script |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, own test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table, design failures, corner crossings and the layout picture with its script |

## Use

The tools are ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic, Python 3 with pytest and
the klayout module, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`,
which the project needs and does not contain. Only a run whose last line is SIGNOFF PASS is
signed off.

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

CI runs `.ci/run`, which installs what it uses, prints `signoff/pending` and calls `make test`.

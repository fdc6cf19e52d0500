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

No block is drawn yet, so every figure below comes from the schematic, and none from an
extracted layout. The model is not built, so no figure comes from it. Each figure was printed by
`signoff sim signoff/trimsar.toml BENCH --corner CORNER` (for the array,
`signoff sim signoff/sar_dac.toml dac --samples 20`) on the sources of this revision. These are
the benches that `signoff run` judges in CI, with the same seeds, and the CI run on a clean clone
printed the same row figures.

Codes of the eight DC inputs at tt after the trim search (trim code 15), from the `converter`
run at tt:

| Differential input (fraction of VDD) | -0.95 | -0.90 | -0.55 | -0.15 | +0.05 | +0.40 | +0.90 | +0.95 |
|---|---|---|---|---|---|---|---|---|
| Code | 17 | 43 | 225 | 433 | 537 | 719 | 979 | 1005 |

The same run gives 771 at +0.5 VDD and 251 at -0.5 VDD, and the top plates stay between 26 and
1171 mV while the bits are decided.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| `codes_typical`, INL of the eight codes | at most 1.0 LSB | 0.00 | | | `converter` | met |
| `codes`, INL of the eight codes | at most 1.0 LSB | 0.00 | 0.45 | 0.00 | `converter` | met |
| `gain_error` | reported | +1.56% | +1.45% | +1.56% | `converter` | reported |
| `offset` | reported | -1.00 LSB | -0.64 LSB | -1.00 LSB | `converter` | reported |
| `power_transistors`, analog supply power | at most 300 nW at tt (stretch) | 160 nW | 136 nW | 259 nW | `converter` | met |
| `sampled_value` | at most 0.5 LSB | 0.055 | 0.026 | 0.086 | `sampler` | met |
| `switch_stress`, supply less the largest terminal span | at least 0 mV | -1.26 | -1.77 | -1.18 | `sampler` | missed, pending |
| `droop`, 2.5% and 5% from either rail | at most 1.0 LSB | 0.003 | 0.013 | 0.034 | `droop` | met |
| `offset_trimmed`, worst of 20 samples at tt | at most 4.0 mV | 1.86 at -40 C, 1.19 at 27 C, 2.21 at 85 C | | | `comparator` | met |
| `offset_untrimmed`, 20 samples at tt, 27 C | reported | worst 6.00 mV, sigma 2.69 mV | | | `comparator` | reported |
| `comparator_noise`, a .noise estimate | reported | 146 uV | 118 uV | 178 uV | `comparator_noise` | reported |
| `dnl_msb`, mean +- 3 sigma of 20 samples at tt | within +-0.5 LSB | -0.39 to +0.39 LSB | | | `dac` | met on the schematic, pending until the array is drawn |

The rows of the model, the trim tester, the logic bench and the control-logic flow have no
bench yet and stand on `signoff/pending` with every other part not built.

Other figures of the same runs:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| First sample after reset, from discharged boost capacitors | 0.044 LSB | 0.005 LSB | 0.085 LSB |
| Sampling time constant at low, middle and high input | 0.133, 0.136, 0.138 us | 0.154, 0.163, 0.170 us | 0.116, 0.118, 0.120 us |
| Switch on-resistance, worst | 9.3 kOhm | 12.4 kOhm | 8.3 kOhm |
| Droop 10% from either rail | 0.006 LSB | 0.010 LSB | 0.028 LSB |

The comparator bench at tt reads 4 to 7 pA drawn from either input over its 20 samples, against
640 pA with the thin-oxide pair it replaced (same bench, schematic).

### Run time

One `converter` run takes 207 s of CPU at tt, 225 s at ss_cold and 196 s at ff_hot. The whole
CI run (`.ci/run` on a clean clone with an empty `HOME`, 8 cores) took 2661 s of CPU and 390 s
of wall time.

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
| `benches/` | ngspice decks and command benches |
| `trimsar/` | measurement code of the command benches (best fit, power, trim search) |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, own test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review table and design failures |

## Use

The tools are ngspice 45 with d_cosim, Icarus Verilog, xschem, Python 3 with pytest, the IHP
SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which the project needs and
does not contain. Only a run whose last line is SIGNOFF PASS is signed off.

Convert the eight DC inputs at the typical corner and print the codes:

    make convert

Run the tests (netlists, unit tests, then `signoff run` on both configurations):

    make test

CI runs `.ci/run`, which installs what it uses, prints `signoff/pending` and calls `make test`.

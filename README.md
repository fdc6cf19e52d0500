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

RESULTS_TABLE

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

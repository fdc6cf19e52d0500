# switch_stress, attempt 3: holding capacitors and slower edges

Holding capacitors (Ck on the cascode node, Cpw on the pgate node) and slower edges from small
capacitors charged through thick-oxide devices with their gates on a rail (Mtr, Mar) were added to
the switch.

| Corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| `stress_headroom_mv` | -1.26 | -1.77 | -1.18 |

View: schematic switches with the thick-oxide comparator as load and the array with estimated
bottom-plate wire loads. Run: `sampler` bench of the schematic runs at three corners recorded in
commit 2db0b29; the switch is the one of commit 8643af2 and later.

The worst devices are Mar and Mcas, whose gates sit on a rail while their drains are kicked about
1 mV past the other rail by the switch's own logic edges. Slower edges and stiffer nodes shrink the
excess, but any CMOS stage with gate-drain capacitance passes its rail by some microvolts or
millivolts while a device on it holds the other rail, so no circuit with logic edges reaches a
headroom of 0 over every instant.

On the drawn array the bottom plates are lighter than the estimated wire loads, and the preset
lifts a top plate past VDD before the sampling gate rises: -1.31 mV at tt, -11.17 mV at ss_cold
and -14.66 mV at ff_hot (`sampler`, extracted array, CI run of commit 893fb76).

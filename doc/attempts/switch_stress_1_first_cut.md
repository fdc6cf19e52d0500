# switch_stress, attempt 1: first cut

The first bootstrapped switch (constant-Vgs NMOS in the isolated p-well, well switched to the input
while sampling and to VSS in hold, cascode node held at VDD while sampling) was run in the
`sampler` bench at tt, ss_cold and ff_hot on the schematic, with the first DAC drivers (bit 9 with
a minimum NMOS).

| Corner | tt | ss_cold | ff_hot |
|---|---|---|---|
| `stress_headroom_mv` | -90 | -87 | -101 |

View: schematic (switches, array with estimated wire loads, comparator). Run: `sampler` bench
during the development of the switch that landed in commit 8643af2; this first cut was not
committed on its own.

When bits 8 to 0 rose together at the preset, they lifted bit 9's bottom plate through the
floating top plate, and a minimum bit 9 NMOS let the top plate overshoot the previous sample by
about 120 mV. The sampling device then saw about 90 mV more than VDD. The next attempt resized the
bit 9 driver.

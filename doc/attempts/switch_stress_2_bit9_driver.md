# switch_stress, attempt 2: bit 9 driver resized

The bit 9 NMOS of the MSB driver was widened to 0.4 um, close to its 1.5 um PMOS in current, so
that bit 9's bottom plate holds VSS while bits 8 to 0 rise at the preset. Much wider, its own fall
pushed the plates of bits 8 and 7 and the top plate undershot instead.

| Corner | tt |
|---|---|
| `stress_headroom_mv` | -5 |

View: schematic. Run: `sampler` bench at tt during the development of the switch that landed in
commit 8643af2; the other corners were not run for this step.

The sampling device stayed within VDD at tt. About -5 mV was left on the pgate and cascode nodes
of the switch, which its own logic edges kicked past a rail while a device on them held the other
rail. The next attempt stiffened those nodes.

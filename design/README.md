# Leaf schematics

Each leaf cell is an xschem schematic (`CELL.sch`) with its symbol (`CELL.sym`),
drawn on the kit's `sg13g2_pr` symbols. `make netlists` writes each one into
build/xschem/ with the kit's xschemrc, and the benches and signoff read those
netlists.

## How the files were made

The schematics were first typed out as xschem text by short scripts, one for each
cell, during the first build of the column. Those scripts were not kept in the
project, so they can't be rerun. Since then the `.sch` and `.sym` files are the
source. Every later change (the wider input pair, the half-step unit, the dummies
and resistor segments of the drawn cells) is in the files themselves, and no
generator in the project stands behind any of them.

| cell | content | first commit |
|---|---|---|
| ota | telescopic core, four boosters, compensation | Add the gain-boosted telescopic OTA |
| boost_n, boost_p | five-transistor boost amplifiers | Add the cascode gain-boost amplifiers |
| cmfb | switched-capacitor common-mode feedback | Add the switched-capacitor common-mode feedback |
| clkgen | non-overlapping CMFB phases | Add the two-phase clock generator |
| trim_dac | signed 6-bit current-steering DAC | Add the 6-bit current-steering trim DAC |
| latch | StrongARM latch with SR latch | Add the StrongARM decision latch |
| lvlshift | 1.2 V to 3.3 V level shifter | Add the 1.2 V to 3.3 V level shifter |
| tgate | HV transmission gate | Add the transmission-gate switch schematic and symbol |
| bias | bias generator and references | Add the bias generator |

The xschem symbols of our own cells must not emit `m=`, because ngspice can drop
it on a subcircuit. Repeated devices are repeated instances.

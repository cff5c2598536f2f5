# Vectors of an earlier plot in ngspice control blocks

The first `ota_block` deck computed the largest output hold current after `op` and tested it after the `ac` run that followed. ngspice stopped with "vector worst is not available or has zero length" (`signoff sim signoff/ota.toml ota_block --corner tt`), because `ac` opens a new current plot and the test only looks there.

The deck now runs `ac` first, keeps the measured gain in a control variable, and then runs `op` and tests the hold currents in that same plot.

# Mean of the offset after CDS

The offset rows judge the sigma of 30 seeded samples, which is well inside the 1 mV limit, but the samples have a mean of about -0.45 mV at both gains. The same bench without mismatch (`signoff sim signoff/dartcol.toml offset --corner tt --samples 0`) gives -0.336 mV at gain 1 and -0.357 mV at gain 4, so most of the mean is systematic.

The error is the same at both gains once referred to the column, so it is a charge on the summing nodes (about 0.2 fC, referred through Cin) and not an error of the OTA's output. A scratch copy of that run that saved the OTA outputs, the summing nodes and the Cf plates shows where it comes from. When shr opens, the reset switches inject their channel charge, and the charge splits between the switch's two terminals by the impedance that each sees during the edge. On the pixel side the summing node looks through Cin into the column, about 2.8 pF driven by the follower. On the reference side it looks through Cin into vref, which the testbench drives through 1 kOhm with only wiring on the node. The two sides therefore keep different charges, and the difference is frozen with the reset level.

With 2.8 pF added on vref in the same scratch copy, the offset moved from -0.28 and -0.30 mV to +0.10 and +0.09 mV (gain 1 and gain 4, read 20 ns after shs opens). The remaining +0.1 mV was not traced further. A reference that is decoupled like the column, as a reference line running across the array would be, removes most of the mean. The testbench keeps the plain 1 kOhm source of the plan, so the mean stays in the figures and is given beside the sigma in the results.

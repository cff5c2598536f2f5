# Floating diffusion creep and ngspice's gmin

The settling bench at ss, 1.9 V, 85 C gave no value because the settled output drifted by 0.211 mV over counts 85 to 98, against the bench's 0.2 mV check. Floating diffusion fell at about 0.4 mV/us through the whole line.

An operating point of the pixel alone, with floating diffusion held at VDD - 0.3 V by a source, the transfer gate and reset off, shows where that current goes. At tt it was 3.0 pA, and nearly all of it was the 1e-12 S that ngspice puts across every junction (gmin), once on the transfer gate's drain and once on the reset device's source. The transfer gate's channel carried 3 fA. With gmin at 1e-15 S the total fell to 5 fA at tt and 0.81 pA at ss, 1.9 V, 85 C, which is the kit's own junction leakage at that temperature.

The creep was therefore mostly a simulator artefact, and it grows as floating diffusion gets smaller. On the pixel sized for its pitch (about 10 fF, see the pixel note) it would have been about 0.3 mV/us at tt and taken the drift check past 0.2 mV at every corner.

The column testbench now sets `.options gmin=1e-15`, so the junction model's real leakage is what is left. At tt floating diffusion then moved by 0.003 mV/us over the final-value window (run `signoff sim signoff/dartcol.toml settle --corner tt`). The drift check is unchanged. The real leakage at 85 C, 0.8 pA on about 10 fF, still moves floating diffusion by about 0.08 mV/us, which is why the pixel keeps its FD capacitor.

The rest of the drift at tt (the column at -0.27 mV/us with floating diffusion flat) comes from the column load's gate line. Each column step couples onto vbcol through the load's overlap capacitance, and vbcol recovers through its filter with a time constant near 9 us.

# Read-noise stretch row

The stretch row read_noise_stretch asks for 200 uV rms at tt, referred to the column line at
gain 4. The noise bench gives 267.76 uV on the extracted core
(`signoff sim signoff/dartcol.toml noise --corner tt`), so the row is missed. Three attempts
below and a fourth show that 200 uV is reached only with capacitors so large that settling at
ss_hot, the headline stretch row, grows by 33 ns. The row stays printed as missed, with this
analysis.

## Terms

The bench's own terms at tt, extracted core, root sum of squares:

| Term | uV |
|---|---|
| reset, OTA noise frozen on the summing nodes when shr opens | 208.19 |
| signal, OTA in the amplify phase | 126.27 |
| column, follower and load, both samples | 106.82 |
| bias, filters included | 25.73 |
| ADC sampling | 18.35 |
| read noise | 267.76 |
| reference and its 1 kOhm (apart) | 40.86 |

Without the reset term the others already come to 168.4 uV, so 200 uV leaves 107.9 uV for
the reset term, half of what it is. The reset term goes as kT (n gamma + Co/Cs) / (Co + Cs) on
each summing node, with Co about 0.7 pF on the output in reset and Cs about 1.15 pF, and fits
208 uV with n gamma near 4.4. 107.9 uV would need n gamma near 0.7, about what the input pair
alone would give with no other device in the OTA. So the reset term cannot close the gap alone,
and the signal and column terms have to fall as well. Both fall only with a quieter OTA or
larger capacitors.

To see where the reset term comes from, a scratch copy of the noise deck added the OTA's devices
in groups (the OTA as its schematic, whose devices have names, so 210.64 uV in all):

| OTA devices | gm (mS) at tt | reset term (uV) | signal term (uV) |
|---|---|---|---|
| folding sinks on vbn (M10, M12) | 0.928 | 140.3 | 91.6 |
| folding sinks on vcmfb (M11, M13) | 0.444 | 98.6 | 64.4 |
| PMOS sources (M4, M5) | 0.412 | 74.0 | 46.2 |
| input pair (M2, M3) | 0.597 | 59.8 | 37.8 |
| NMOS cascodes (M8, M9) | | 48.7 | 22.8 |
| PMOS cascodes (M6, M7) | | 14.4 | 6.8 |
| tail (M1) | | 5.6 | 1.4 |
| the rest (switches, CMFB) | | 57.5 | |

The sinks give 171.5 uV of the 210.64, and the noise factor n = 1 + (gm of sources and sinks) /
gm of the input is 3.99. Integrated from 10 MHz instead of the CDS corner near 360 kHz, the
reset term is 192.7 uV and the signal term 99.9 uV. The noise below 10 MHz, mostly the sinks'
flicker noise, is 85 uV of the one and 82 uV of the other.

## Levers

Every lever that the OTA has on its own is tied to something else:

- The sources and sinks are mirrored from the bias cell's diodes at L = 1 um. A scratch variant
  with sources and sinks at L = 2 um and twice the width (same W/L, a quarter of the flicker
  power) lost its operating point: the bench's DC holds carried 42 uA and it gave no total.
- A higher overdrive in the sinks raises the bottom of the output swing, where the crossing of
  ff, 1.7 V and 85 C has 66 to 72 mV to spare. The sources sit at 0.26 V across them against a
  VDSAT of 0.17 V at tt. Both need the cascode bias lines moved, which the bias cell sets.
- What is left in the OTA is the current of the folding branch. Less of it lowers the sources'
  and sinks' gm at the same input gm, so n falls.

Outside the OTA the lever is Cu. A larger unit lowers every kT/C term and the OTA's noise
bandwidth in both phases, but Cin is on the column line, so the column settles more slowly.

## Attempts

Each attempt is a scratch copy of the worktree with the cell edited and its layout key removed
from `signoff/dartcol.toml`, so the edited schematic is simulated, and each is compared with the
unmodified schematic run the same way. In the Cu attempts the noise deck's replica unit, which
gives the summing-node ratio, was set to the same size. Commands, from the copy's root:
`signoff sim signoff/dartcol.toml noise --corner tt`, `settle --corner ss_hot`,
`ota_ac --corner ff_cold --at vdd=1.7 --at temp=85`, `cds_g4` the same, and `power --corner tt`.

1. Folding branch 25 % lower: sources M4, M5 at W = 30 um (30 uA), sinks scaled by 65/75
   (M10, M12 at 66.17 um, M11, M13 at 32.5 um). n falls from 3.99 to 3.51.
2. Cu of 12 x 12 um instead of 10 x 10 um, 1.44 times the capacitance.
3. Both: the folding branch of attempt 1 and Cu of 14 x 14 um, 1.96 times the capacitance.
4. The folding branch of attempt 1 and Cu of 15 x 15 um, 2.25 times the capacitance.

| Run | read_noise_uv (reset, signal, column, bias, ADC) | settle at ss_hot | ota_ac gain at 10 Hz, ff, 1.7 V, 85 C | cds_g4 at ff, 1.7 V, 85 C | power at tt |
|---|---|---|---|---|---|
| OTA schematic, as built | 271.47 (210.64, 129.36, 107.85, 25.92, 16.93) | 127.84 ns | 60.45 dB | 16 levels, INL 0.143 % | 459.9 uW |
| attempt 1 | 258.90 (199.70, 120.96, 107.84, 24.64, 16.89) | 128.05 ns | 61.75 dB | 16 levels, INL 0.140 % | 424.3 uW |
| array schematic, as built | 272.15 (212.76, 126.44, 108.81, 25.33, 18.21) | 130.61 ns | | | |
| attempt 2 | 239.12 (177.76, 118.30, 101.78, 29.77, 18.43) | 141.09 ns | | | |
| both schematics, as built | 275.96 (215.31, 129.54, 109.91, 25.52, 16.75) | 124.63 ns | 60.45 dB | 16 levels, INL 0.152 % | |
| attempt 3 | 207.36 (145.06, 106.62, 96.07, 32.53, 17.27) | 149.57 ns | 61.75 dB | 16 levels, INL 0.158 % | 424.4 uW |
| attempt 4 | 198.00 (135.42, 103.59, 92.95, 34.55, 17.39) | 157.59 ns | | | |

Blank cells were not run. The ota_ac bench prints no dc_gain_db at ff, 1.7 V, 85 C, even for
the schematic as built, because its DC holds carry 1.47 uA there (1.52 uA in attempts 1 and 3)
against its 0.8 uA bound. The table gives the gain that it prints at 10 Hz.

## Trade

Cu moves the two stretch rows in opposite directions. 1.44 times the unit took 33 uV off the
read noise and added 10.5 ns of settling at ss_hot, 1.96 times (with attempt 1) took 68.6 uV off
and added 25 ns, and 2.25 times took 78 uV off and added 33 ns. Attempt 4 meets 200 uV, with
198.00 uV against 275.96 uV for the same schematics as built, but settles in 157.6 ns at ss_hot,
and settle, the headline, is pursued first (124.6 ns on these schematics, 133.85 ns on the
extracted core, against 120 ns). None of the attempts is taken. Meeting both rows needs a
quieter column and OTA at the present capacitance, which means a bias cell that moves the
cascode lines so that sinks and sources can run at a higher overdrive.

Attempt 1 alone is worth keeping in view for the settling work. It takes 12.6 uV off the read
noise and 35.6 uW off the column's power, raises the gain at the swing crossing, keeps 16
levels there, and moves settle at ss_hot by 0.2 ns, because the column sets the settling tail.
Its loop margins at ss_cold (`loop_ac --corner ss_cold`) are 79.5 deg in reset, 80.5 deg at
gain 1 and 87.7 deg at gain 4. The OTA's schematic as built gives none there, because its DC
holds carry 1.12 uA against the bench's 0.8 uA bound (the drawn OTA passes in CI). The other
corners and crossings were not run for it.

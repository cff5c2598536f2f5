| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| light levels read within 1% of full scale, gain 1, typical | at least 16 | 16 |  | ff_hot_low | 16 | 16 | met on the schematic |
| light levels read within 1% of full scale, gain 4, typical | at least 16 | 16 |  | ff_hot_low | 16 | 16 | met on the schematic |
| light levels read within 1% of full scale, gain 1 | at least 16 | 16 |  | ff_hot_low | 16 | 16 | met on the schematic |
| light levels read within 1% of full scale, gain 4 | at least 16 | 16 |  | ff_hot_low | 16 | 16 | met on the schematic |
| differential output within 0.1% of final, 800 mV step at gain 4 | at most 200 | 112.94 | ns | ss_hot_high | 77.97 | 112.94 | met on the schematic |
| OTA open-loop DC gain | at least 60 | 60.358 | dB | ff_hot_low | 60.358 | 63.529 | met on the schematic |
| loop phase margin at gain 1 | at least 60 | 74.834 | deg | ss_passive_low | 74.834 | 85.243 | met on the schematic |
| loop phase margin at gain 4 | at least 60 | 86.917 | deg | ss_passive_low | 86.917 | 89.165 | met on the schematic |
| loop phase margin in the reset phase, unity feedback | at least 60 | 74.595 | deg | ss_passive_low | 74.595 | 82.901 | met on the schematic |
| common-mode feedback loop phase margin | at least 45 | 88.967 | deg | ss_hot_high | 88.967 | 94.992 | met on the schematic |
| nonlinearity against a best-fit line, 300 mV pixel swing, gain 1, 16 levels | at most 0.5 | 0.0535 | % | ff_passive_high | 0.0339 | 0.0535 | met on the schematic |
| nonlinearity against a best-fit line, 200 mV pixel swing, gain 4, 16 levels | at most 0.5 | 0.1594 | % | ff_hot_low | 0.0606 | 0.1594 | met on the schematic |
| bias currents within 2% of final after the supply ramp ends | at most 5 | 0.57298 | us | ss_passive_low | 0 | 0.57298 | met on the schematic |
| settling, stretch | at most 120 | 112.94 | ns | ss_hot_high | 77.97 | 112.94 | met on the schematic (stretch) |
| largest on-resistance of the lvt transmission gate over 0.3 to 1.4 V | at most 4 | 2.834 | kOhm | ss_passive_low | 0.9682 | 2.834 | met on the schematic |
| colload VDS - VDSAT at full scale, gain 1 | at least 0.1 | 0.24411 | V | ss_passive_low | 0.24411 | 0.68481 | met on the schematic |
| OTA tail VSD - VSDSAT, lowest over a full-scale line | at least 0.1 | 0.25087 | V | ss_passive_low | 0.25087 | 0.64288 | met on the schematic |
| largest voltage across a thin gate oxide in the pixel and reset driver | at most 1.95 | 1.9281 | V | ss_hot_high | 1.7243 | 1.9281 | met on the schematic |
| light levels read within 1% of full scale, gain 4, ff at 1.7 V and 85 C | at least 16 | 16 |  | ff_hot_low temp=85 vdd=1.7 | 16 | 16 | met on the schematic |
| nonlinearity against a best-fit line, gain 4, ff at 1.7 V and 85 C | at most 0.5 | 0.1594 | % | ff_hot_low temp=85 vdd=1.7 | 0.0511 | 0.1594 | met on the schematic |
| phase margin of the vocm buffer's loop, opened at the loop amplifier's output, lower of the reset-phase and amplify-phase vocm loads | at least 60 | 89.894 | deg | ss_hot_high | 89.894 | 91.213 | met on the schematic |

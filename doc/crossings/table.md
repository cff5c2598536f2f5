| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| light levels read within 1% of full scale, gain 1, typical | at least 16 | 16 |  | ff_hot_low | 16 | 16 | met on the schematic |
| light levels read within 1% of full scale, gain 4, typical | at least 16 | 16 |  | ff_hot_low | 16 | 16 | met on the schematic |
| light levels read within 1% of full scale, gain 1 | at least 16 | 16 |  | ff_hot_low | 16 | 16 | met on the schematic |
| light levels read within 1% of full scale, gain 4 | at least 16 | 16 |  | ff_hot_low | 16 | 16 | met on the schematic |
| differential output within 0.1% of final, 800 mV step at gain 4 | at most 200 | 131.66 | ns | ff_passive_high | 92.59 | 131.66 | met on the schematic |
| OTA open-loop DC gain | at least 60 | 60.311 | dB | ff_hot_low | 60.311 | 63.298 | met on the schematic |
| loop phase margin at gain 1 | at least 60 | 75.054 | deg | ss_passive_low | 75.054 | 84.405 | met on the schematic |
| loop phase margin at gain 4 | at least 60 | 86.169 | deg | ss_passive_low | 86.169 | 88.161 | met on the schematic |
| loop phase margin in the reset phase, unity feedback | at least 60 | 74.526 | deg | ss_passive_low | 74.526 | 82.492 | met on the schematic |
| common-mode feedback loop phase margin | at least 45 | 87.735 | deg | ss_hot_high | 87.735 | 92.924 | met on the schematic |
| nonlinearity against a best-fit line, 300 mV pixel swing, gain 1, 16 levels | at most 0.5 | 0.1068 | % | ff_hot_low | 0.042 | 0.1068 | met on the schematic |
| nonlinearity against a best-fit line, 200 mV pixel swing, gain 4, 16 levels | at most 0.5 | 0.3103 | % | ff_hot_low | 0.0757 | 0.3103 | met on the schematic |
| bias currents within 2% of final after the supply ramp ends | at most 5 | 0.71941 | us | ss_passive_low | 0 | 0.71941 | met on the schematic |
| settling, stretch | at most 120 | 131.66 | ns | ff_passive_high | 92.59 | 131.66 | missed on the schematic (stretch) |
| largest on-resistance of the lvt transmission gate over 0.3 to 1.4 V | at most 4 | 2.834 | kOhm | ss_passive_low | 0.9682 | 2.834 | met on the schematic |
| colload VDS - VDSAT at full scale, gain 1 | at least 0.1 | 0.36093 | V | ss_passive_low | 0.36093 | 0.71757 | met on the schematic |
| OTA tail VSD - VSDSAT, lowest over a full-scale line | at least 0.1 | 0.27811 | V | ss_passive_low | 0.27811 | 0.66408 | met on the schematic |
| largest voltage across a thin gate oxide in the pixel and reset driver | at most 1.95 | 1.951 | V | ss_hot_high | 1.735 | 1.951 | missed on the schematic |
| light levels read within 1% of full scale, gain 4, ff at 1.7 V and 85 C | at least 16 | 16 |  | ff_hot_low temp=85 vdd=1.7 | 16 | 16 | met on the schematic |
| nonlinearity against a best-fit line, gain 4, ff at 1.7 V and 85 C | at most 0.5 | 0.3103 | % | ff_hot_low temp=85 vdd=1.7 | 0.1165 | 0.3103 | met on the schematic |

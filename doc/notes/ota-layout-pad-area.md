# Metal1 area of short-gate poly contacts

The first OTA layout failed DRC on metal1 minimum area (0.083 µm²): 34 places in the KLayout deck (m1.6) and 102 in Magic's rules (met1.6), all in the input-pair row (`signoff run signoff/ota.toml --only drc,lvs`). The kit's generator draws the metal1 pad of a poly contact as wide as the gate less 0.04 µm and 0.23 µm tall, which for the 0.35 µm input devices is 0.31 × 0.23 µm, or 0.071 µm². Pads that carry a via1 were already enlarged by the via's metal1, so only the unused pads failed (the bottom contacts of the inp fingers, the top contacts of the inn fingers and the dummies).

The layout script now lays a metal1 cover of at least 0.36 × 0.26 µm over every poly contact pad, and the same run passes DRC with LVS still matching.

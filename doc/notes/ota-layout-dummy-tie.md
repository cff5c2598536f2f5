# Metal1 notch at the dummy gate ties

After the pad covers were added, DRC failed on metal1 spacing (0.14 µm): 12 places in the KLayout deck (m1.2) and 36 in Magic's rules (met1.2), one at every dummy (`signoff run signoff/ota.toml --only drc,lvs`). The tie from a dummy's top poly contact to its outer contact column was 0.23 µm tall, while the pad cover under it was 0.26 µm tall. The cover stuck out 0.015 µm below the tie and left a 0.05 µm notch against the vertical part of the tie, which the decks count as a spacing error within one net.

The tie is now as tall as the pad cover, and the same run passes.

# Corner shift by instance width, and the drawn OTA's fingers

Once the redrawn OTA went into the column as its extracted netlist, the AC benches gave no value at ss_hot, ss_cold and ff_cold: the output holds carried 1.11, 1.08 and 0.99 µA against the 0.8 µA rule, where the schematic OTA had stayed within 0.21 µA (`signoff sim signoff/dartcol.toml ota_ac loop_ac cmfb_ac --corner C`).

The kit shifts a device's threshold at the slow and fast corners by an amount that depends on the width of the whole instance, not of its fingers. An operating point at ss, 1.7 V, -20 C with the same gate and drain voltages gives 33.91 µA for one nfet_01v8 instance of W = 15, nf = 3 and 33.60 µA for three instances of W = 5, nf = 1 (0.9 % less), and 11.40 µA a finger for W = 76.35, nf = 15 against 11.20 µA for a single 5 µm instance (1.8 % less). Magic extracts the drawn OTA as one instance a finger, while the bias diodes were multi-finger instances, so at ss and ff each diode and its users no longer sat at the same threshold.

The bias cell now places every device that the OTA's current balance rests on finger by finger, as separate single-finger instances: the vbn diode and its cascode, the vbcm diode and its cascode, the vbp feed and its cascode, and the vbp diode and its cascode. The holds then read 0.23, 0.11, 0.06 and 0.38 µA at tt, ss_hot, ss_cold and ff_cold in the same runs. The same trap applies to any schematic cell whose current is copied into a drawn one.

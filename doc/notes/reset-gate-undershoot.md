# Reset gate undershoot at ss, 1.9 V, 85 C

The crossings run (`make crossings`, recorded in doc/crossings/) read a largest gate-oxide voltage of 1.951 V at ss, 1.9 V, 85 C with res and cap high, 1 mV over the 1.95 V limit of the headroom row. Every other crossing and every CI corner stays at or under 1.92 V.

A scratch copy of that headroom run that printed each device's largest oxide voltage put it on the reset device, gate to drain, at 5.9026 us. Its saved traces show the reset gate dipping to -51 mV at the start of its rising edge at count 99, while the device's drain sits at VDD (1.9 V). The boosted level itself is harmless there (gate to drain and gate to floating diffusion both 1.38 V once the boost settles at 3.28 V). The dip is the input inverter's falling output (inb) coupling onto the reset line through the gate overlap of the thick pass device M6 in the same instant that it turns the pull-down M8 off, and the reset line carries only one pixel's gate here.

Two tries did not move it, both in scratch copies of the same run:

| Change | gox_max_v at ss, 1.9 V, 85 C |
|---|---|
| as built | 1.951 V |
| kick pull-up M3 at L = 0.3 um (slower kick) | 1.954 V |
| Cb 6 x 6 um instead of 6.5 x 6.5 um (smaller boost) | 1.951 V |

The third try kept the pull-down on until inb has finished falling. M8 now takes its gate from
two minimum inverters behind inb (M9 to M12), so the reset line is still held by M7 and M8 while
M6's overlap pulls on it, and M8 lets go about two gate delays later. That moved it, and it is
built:

| Change | gox_max_v at ss, 1.9 V, 85 C |
|---|---|
| pull-down gate delayed by two inverters | 1.9285 V |

The headroom bench at the four crossings of `sweeps/crossings.toml` (`signoff sim
sweeps/crossings.toml headroom --corner C`) then read 1.9285 V at ss, 1.9 V, 85 C, 1.9239 V at
ff, 1.9 V with low passives, and 1.72 to 1.74 V at the two 1.7 V crossings, and the same bench on
the unchanged driver read 1.951 V at ss, 1.9 V, 85 C again. At ff_cold it reads 1.9244 V. The
table in doc/crossings/ is from the full crossings run of aaf62d6, before this change.

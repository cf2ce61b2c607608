# A riser added to a shared primitive moved the ladder's drawing

**Seen.** After the core's top row was raised, the first whole run failed in sw_bias: LVS found
four res_high_po and an unmatched MIM bottom plate in the ladder, and VRF/VDD read 0.263 against
0.22 to 0.2244. The core and the pair passed.

**Cause.** The rds bars' lower heads now lie below the raised plates, so `to_plate()` in
layout/sw_core.py was given a met1 riser whenever its point lay below the top row. layout/sw_bias.py
draws with the same `to_plate()`, and every one of its points lies below the core's row height, so
each of its plate connections grew a riser that shorted a resistor.

**Fix.** `to_plate()` is as before, and the core draws the riser itself (`up_to_row()`) for the two
kinds of head that need it. sw_bias is again 1,932 um² and matches its schematic.

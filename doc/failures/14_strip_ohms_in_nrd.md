# The strips' ohms written into nrd as ohms

**Seen.** The first extraction of the redrawn core added each device's strip resistance (1 to
7 ohm) to its nrd and nrs as if they were ohms. The core bench then read 21.7 dB of TX loss at
ss_hot, against 1.68 dB once mended. DC was right everywhere, and LVS matched.

**Cause.** The kit's own deck files give nfet_01v8 rsh = 1, and a check deck written against them
confirmed nrd in ohms. The sign-off loads the continuous models instead
(`combined/continuous/models_fet.spice`), where the device sets rsh = swx_nrds = 89.1·nf/w + 443.5
ohm/sq: 479 ohm/sq at 2.5 um fingers. Each added ohm became 479 ohm. The check deck did not load the
models that the benches load, and it was not run with ngspice's hsa compatibility mode, which the
sign-off also uses and which moves the device's R_on·W by 5 % at ss_hot.

**Fix.** layout/extract.py reads swx_nrds from the continuous models and adds each side's strip
ohms over that sheet (nrd = 0.29/w + R_strips/rsh), and it stops if the expression is not found.
The comparison runs on the old drawing were briefed with the same mistake; they were made both ways.
Device figures are now read from the sign-off's own deck (`signoff sim ... device`) or, for a
sweep, from a copy of its run.sp with `set ngbehavior=hsa`.

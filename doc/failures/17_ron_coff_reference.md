# The drawn R_on·C_off check compared every device with the 2.5 um finger

**Seen.** After the regrade, layout/extract.py stopped on M_TH1 at a drawn R_on·C_off of 1.98
times the device's own, over its 1.95 budget.

**Cause.** The check took R_on·W and C_off per um from the device bench's 2.5 um finger for every
device. A 5 um finger has its own figures (R_on·W 1828 against 1958 ohm·um, C_off 0.215 against
0.169 fF/um at ss_hot), so M_TH1's own product was understated.

**Fix.** benches/device.sp measures 2.5, 4 and 5 um fingers, and extract.py compares each device
with the figures of its own finger length and stops on a length it has no figures for. M_TH1 reads
1.87.

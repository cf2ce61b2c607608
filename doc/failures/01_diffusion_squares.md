# On-resistance seven times too high, with nrd and nrs counted per finger

**Seen.** The first S-parameter run at tt gave 4.66 dB of TX insertion loss and -8.1 dB of ANT
reflection (limits 2.0 dB and -9 dB), flat over the band. The operating point of M_TS looked right
(Vgs 1.4 V, gds 0.19 S), yet a 1 mV DC probe of the 180 um device gave 58.7 ohm, and 5.9 ohm without
ad, as, nrd and nrs.

**Cause.** Every instance had nrd = nrs = 0.058, which is 0.29 um over one 5 um finger. The kit's
nfet_01v8 takes nrd and nrs as squares over the whole width (its default is 0.14/w) and multiplies
them by the diffusion sheet resistance in series with the channel. The device bench had the same
fault, so R_on*W read 1.49 kohm*um at tt instead of 1.22.

**Fix.** nrd = nrs = 0.29 um / W on every instance, in the cells and the device bench. TX loss at tt
fell to 1.09 dB (sparam_tx, signoff sim at tt, 2026-12-23).

# The EN pull-down at W 0.42 um stopped every ss run

**Seen.** With the EN pull-down drawn as four nfets of W 0.42 um and L 20 um, no deck holding the
driver reached an operating point at ss_cold or ss_hot. ngspice stopped with "Fatal: Pclm =
-0.00432268 is not positive", in the driver's own row and in the whole switch's decode bench alike.
tt and ff ran.

**Cause.** The kit's nfet_01v8 bin for W 0.42 to 0.55 um and L 8 to 20 um (nshort_model.41) gives a
negative pclm at the ss corner. The standalone sizing run that chose W 0.42 um was made at tt and ff
only, because its ss run printed nothing usable and was not read.

**Fix.** The pull-down devices are W 0.5 um, where the same bin's pclm stays positive at every corner.
They draw 1.48 uA at tt and 1.68 uA at ff with EN high at 1.98 V and -40 C, against 1.23 and 1.42 uA
at W 0.42 um and the 2 uA budget.

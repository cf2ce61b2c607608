# The body exit was lost on the long fingers

**Seen.** With M_TH1 redrawn in 5 um fingers, LVS of that device drawn alone found its p-tap ring
on no net: the body floated, and sw_core's b_th1 label sat on a stub.

**Cause.** The body leaves the p-tap ring on met1, stepping down from the diffusion's lower edge to
the body resistor's line at 0.9 um. With 5 um fingers the diffusion's edge fell below that line,
so the step's box was given with its corners in the wrong order, and `Drawing.rect` drops such a
box without a word.

**Fix.** The step is drawn from the lower to the higher of the two heights, whichever they are.

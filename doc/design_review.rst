Second review of the plan: cases that held
==========================================

Cases from the second review of the architecture plan (read against the plan and the specification,
not simulated by the review). Each case below holds for the plan as written; neither can be shown
by a run yet, because both concern the drawn core, which is not built. Each rule is now part of the
drawn core's description in the README (section "Not built yet") and stands on signoff/pending.

1. Capacitance-only extraction hides wire resistance
----------------------------------------------------

The plan signs the drawn core off with ``parasitics = "c"``. A few ohms of metal and vias between txi
and anti add to R_on in series: 5 ohm on 112 ohm of loop resistance is about 0.4 dB, which can take a
core that reads 1.8 dB of TX loss over the 2.0 dB limit while every check passes. The RX path and the
RX shunt's ground return (which sets isolation) have the same blind spot.

Rule for the drawn core: extract resistance as well as capacitance on the RF and ground nets of
sw_core and judge every S-parameter and compression row on that netlist; keep the b\_ and w\_ nets
whole so that body_float can still short them at deck level. Pending key: ``core_rc_extraction``.

2. The 20 % switch between well models picks the favourable one
---------------------------------------------------------------

Review R2 asks for the worse of the two well models, but the plan's sign-off layout keeps Magic's
area-only well capacitance unless the body shares differ by more than 20 %. Magic leaves out the
well sidewall, which dominates a small well, so a share of 0.74 (Magic) against 0.62 (the kit's
diodes) is signed off on Magic: by the plan's junction-limit formula at ff_hot that is 15.4 against
13.9 dBm, and only the first is simulated. Past 20 % the rule switches to whichever model the
difference favours, and no row checks a >= 0.8 on the drawn core.

Rule for the drawn core: run p1db and body_float on the drawn core with both well models at every
corner, judge each row on the worse result, drop the 20 % threshold, and print the body share of
the outer off devices for both. Pending key: ``well_models_both``.

# Held steps that never settled: windows near a resume, and ngspice's bypass

**Seen.** dp1db at tt, while making the sweeps cheaper on the drawing of 9163c3f: the second held
step of the pair, at 25.04 dBm, was extended twelve times and the sweep gave no P1dB. txi and txb
had settled, but b_th1's mean alternated by 2.6 mV between the two windows at every check (+2.74,
-2.61, +2.62, ...); the run of 9163c3f had passed the same step after seven extensions of the same
pattern. With the windows moved between two stops, the first whole run of the regraded drawing
(0ed4dcb) failed: 13 of the 30 samples of p1db at tt, body_float at tt, and dp1db and dbody_float
at ss_hot gave no P1dB, each with one body's drift near 2.5 to 3 mV at every check (b_rs1 in the
switch, b_th1 in the pair) while txi and txb had settled; M_RS1's deep n-well sat at 1800.0 or
1807.9 mV in turn. With the windows moved a third of the stretch away from the stop (a69ba9b), the
next whole run still failed at one sample and at the pair's ff corners, now with steady drifts of
2 to 3.3 mV a window that no extension ended.

**Cause.** The compression decks ran with ngspice's bypass on, which skips a device whose terminal
voltages moved less than the tolerance since the last iteration. At reltol 1e-3 that left the
floating bodies and deep n-wells, which swing by volts at each device's junctions but move by mV in
their mean, with a charge error that showed as a step after each resume and, at some powers, as a
steady drift. Sample 5 at tt, rerun with bypass off, settled with a drift of 0.002 mV where it had
read 2.1 mV at every check; sample 2, with bypass off and the windows as in 0ed4dcb, with 0.02 mV.

**Fix.** bypass is off in the compression networks (benches/compress_net.inc,
compress_net_diff.inc), which costs about a quarter more time an iteration. The windows stay a
third of the stretch away from the last stop (benches/compress_sweep.inc, compress_stress.inc), a
margin that the runs with bypass off did not need.

**Then.** With bypass off, the next whole run (a229cde) passed everywhere but in one sweep: the
pair's shorted netlist at ss_hot, whose txi drifted 3.25 mV a window, steadily, through six
extensions. Nothing floats in a shorted sweep. Rerun with bypass on for the shorted sweep alone
(`option bypass=1` in the deck, before that sweep's own operating point), it settled with drifts of
0.03 and 0.005 mV. So bypass is on for the shorted sweeps of body_float and dbody_float and off for
every floating sweep. The step to bypass off was taken on the evidence of two samples. The drifts
with it on and off in the shorted pair show that settling at reltol 1e-3 is still not assured for
every sweep; the tighter reltol would cost about 2.5 times the time.

# The preset let go of the bias before the DC blocks had followed it

**Seen.** p1db at ss_hot took two extensions on each held step, and the pair's held steps up to
seven. Right after the preset let VRF go, it fell by about 11 mV within 20 ns and then crept back
over microseconds, and txb crept 27 mV.

**Cause.** The preset held VRF at its solved value for 60 ns through 500 ohm. Through that
resistance and the five 5 kohm feeds, the DC blocks and bypasses, 36 ns each, were still 10 to
30 mV short when VRF was let go, so the whole bias started its slow pole again from there. The
second move could also overshoot, since the secant through two reads that still lag runs wide.

**Fix.** The solved value is held through 10 ohm for 150 ns, and the preset may move three times.
On the drawing of 9163c3f the half's ten held steps over the five corners then took one extension
in all, at ss_hot, where they had taken four there alone.

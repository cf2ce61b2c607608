import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STRESS = os.path.join(ROOT, "benches", "compress_stress.inc")
LOWPASS = os.path.join(ROOT, "benches", "lowpass.inc")

# Each net of the toy core is a DC level plus a multiple of a, the source's amplitude A times the
# 4 GHz sine; VRF alone is a node, an RC of 40 ns that the rectified current k A^2 pulls down.
# At 14 dBm A = 3.170 V, at 19.5 dBm 5.971 V.
NETS = {
    "txi": (0.4, 0.2), "anti": (0.4, 0.1), "txm": (0.4, -0.15),
    "rxm": (0.4, 0), "rxi": (0.4, 0), "txb": (0.4, 0), "rxb": (0.4, 0),
    "b_ts": (0, 0), "b_rs1": (0, 0), "b_rs2": (0, 0), "b_th1": (0.4, 0.05), "b_th2": (0, 0), "b_rh": (-0.2, 0),
    "w_ts": (1.8, 0), "w_rs1": (1.8, 0), "w_rs2": (1.8, 0), "w_th1": (1.8, 0), "w_th2": (1.8, 0),
    "w_rh": (0.1, -0.05),
    "xts_g1": (1.8, 0.12), "xrs_g1": (0, 0), "xrs_g2": (0, 0), "xth_g1": (0, 0), "xth_g2": (0, 0),
    "xrh_g1": (1.8, 0),
}
GATES = ["xts_g1", "xrs_g1", "xrs_g2", "xth_g1", "xth_g2", "xrh_g1"]


def read(path):
    with open(path) as handle:
        return handle.read()


def amplitude(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def gate_net(gate, suffix):
    return gate.replace("_g", suffix + "_g") if suffix else gate


def core(suffixes, nets):
    lines = []
    for suffix in suffixes:
        for name, (dc, gain) in nets.get(suffix, NETS).items():
            net = gate_net(name, suffix) if name in GATES else name + suffix
            lines.append(f"B{net} {net} 0 V = {dc} + {gain} * v(a)")
    return "\n".join(lines)


def deck(suffixes, nets=None, rename=None):
    """A toy with sw_core's net names, as serwell's benches see it, and the bench's sources."""
    nets = nets or {}
    text = core(suffixes, nets)
    if rename:
        text = text.replace(*rename)
    first = suffixes[0]
    halves = len(suffixes)
    gates = " ".join(gate_net(g, first) for g in GATES)
    second = f'set sfx2 = "{suffixes[1]}"' if halves > 1 else ""
    return f"""* toy for compress_stress.inc
.option num_threads=1
.param fc=4e9
.param tramp=5n
.csparam vdd_v=1.8
.csparam tau_probes=1
Vamp vamp 0 dc 0
Ramp vamp amp 1k
Camp amp 0 1p
Ba a 0 V = v(amp) * min(time / {{tramp}}, 1) * sin(2 * pi * fc * time)
Xdut a amp toy
.subckt toycore a
{text}
.ends toycore
.subckt toy a amp
Xcore a toycore
Vdnw vdnw 0 1.8
Vsrc vsrc 0 0.4
Rvrf vsrc vrf 10k
Cvrf vrf 0 4p
Brect vrf 0 I = 2e-7 * v(amp) * v(amp)
.ends toy
Itau 0 xdut.vrf dc 0 ac 1
Vgpre vgpre 0 dc 0
Vvpre vvpre 0 dc 0
Bpre 0 xdut.vrf I = v(vgpre) * (v(vvpre) - v(xdut.vrf))
{read(LOWPASS)}
Xlp1 xdut.vrf lp_txi lowpass
Xlp2 xdut.xcore.txb{first} lp_txb lowpass
Xlp3 xdut.xcore.b_th1{first} lp_bth1 lowpass
Xlp4 xdut.xcore.b_rs1{first} lp_brs1 lowpass
Xlp5 xdut.vrf lp_vrf lowpass
.control
set halves = {halves}
set sfx1 = "{first}"
{second}
set gates = ( {gates} )
.endc
{read(STRESS)}
.end
"""


def run(text):
    """Runs the deck as signoff does: includes inlined, its start-up settings in .spiceinit."""
    folder = tempfile.mkdtemp(prefix="serwell_stress_")
    try:
        path = os.path.join(folder, "toy.sp")
        with open(path, "w") as handle:
            handle.write(text)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=600)
    finally:
        shutil.rmtree(folder)
    out = result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.M)}, out


# Expected, from the table above: th1's body 0.2 A above txm (body-source), ts's 0.2 A - 0.4 V above
# txi, rh's well 0.05 A - 0.1 V below VSS. Peaks: ts's |Vgd| 1.4 + 0.08 A at 14 dBm, th1's |Vds|
# 0.35 A at 19.5 dBm. Samples 12.5 ps apart read a 4 GHz peak at most 1.2 % low.
class Stress(unittest.TestCase):
    def assertNear(self, figures, name, value, peak=0.0):
        """Within 2 mV, and 1.3 % of the RF peak that sets the figure."""
        self.assertIn(name, figures)
        self.assertAlmostEqual(figures[name], value, delta=0.013 * peak + 2e-3, msg=name)

    def test_switch(self):
        figures, out = run(deck([""]))
        a14, a19 = amplitude(14), amplitude(19.5)
        self.assertAlmostEqual(figures["tau_bias_us"], 0.040, delta=0.002)
        self.assertNear(figures, "fwd_bias_v", 0.2 * a14, 0.2 * a14)
        self.assertNear(figures, "fwd_th1_v", 0.2 * a14, 0.2 * a14)
        self.assertNear(figures, "fwd_ts_v", 0.2 * a14 - 0.4, 0.2 * a14)
        self.assertNear(figures, "fwd_th2_v", 0.15 * a14 - 0.4, 0.15 * a14)
        self.assertNear(figures, "fwd_rh_v", 0.05 * a14 - 0.1, 0.05 * a14)
        self.assertNear(figures, "fwd_rs1_v", 0.1 * a14 - 0.4, 0.1 * a14)
        self.assertNear(figures, "fwd_rs2_v", -0.4)
        self.assertIn("largest forward bias at 14 dBm: th1 body-source", out)
        self.assertIn("rh: body-drain", out)
        v14, v19 = 1.4 + 0.08 * a14, 0.35 * a19
        self.assertNear(figures, "vmax_14_v", v14, v14)
        self.assertNear(figures, "vmax_19p5_v", v19, v19)
        self.assertRegex(out, r"largest peak at 14 dBm: \S+ V, vgd of ts")
        self.assertRegex(out, r"largest peak at 19.5 dBm: \S+ V, vds of th1")
        # each peak on its own: ts's |Vgd| crosses 1.95 V at 21.1 dBm, th1's |Vds| at 18.90
        self.assertAlmostEqual(figures["rated_dbm"], 14 + 20 * math.log10(1.95 / (0.35 * a14)), delta=0.15)
        self.assertIn("rated power set by vds of th1", out)
        self.assertNotIn("fwd_bias_p_v", figures)

    def test_pair(self):
        n_half = dict(NETS, b_th1=(0.4, 0.1))
        figures, out = run(deck(["_p", "_n"], nets={"_n": n_half}))
        a14 = amplitude(14)
        self.assertNear(figures, "fwd_bias_p_v", 0.2 * a14, 0.2 * a14)
        self.assertNear(figures, "fwd_bias_n_v", 0.25 * a14, 0.25 * a14)
        self.assertNear(figures, "fwd_bias_v", 0.25 * a14, 0.25 * a14)
        self.assertNear(figures, "fwd_th1_p_v", 0.2 * a14, 0.2 * a14)
        self.assertIn("largest forward bias at 14 dBm: th1_n body-source", out)
        self.assertNear(figures, "vmax_14_v", 1.4 + 0.08 * a14, 1.4 + 0.08 * a14)
        self.assertIn("rated_dbm", figures)

    def test_missing_net(self):
        figures, out = run(deck([""], rename=("Bw_th2 w_th2 ", "Bw_th2 w_th2x ")))
        for name in ("fwd_bias_v", "fwd_th1_v", "vmax_14_v", "vmax_19p5_v", "rated_dbm"):
            self.assertNotIn(name, figures)
        self.assertIn("not read", out)

    def test_flat_over_rating(self):
        # rh's gate at 3 V: |Vgs| 2.6 V at both powers, no crossing to interpolate
        figures, out = run(deck([""], nets={"": dict(NETS, xrh_g1=(3.0, 0))}))
        self.assertIn("vmax_19p5_v", figures)
        self.assertNotIn("rated_dbm", figures)
        self.assertIn("vgs of rh over the rating", out)

    def test_unsettled(self):
        # a rectified current that keeps growing: the held step never settles
        figures, out = run(deck([""]).replace("2e-7 * v(amp) * v(amp)", "2e-7 * v(amp) * v(amp) * (1 + time / 20n)"))
        for name in ("fwd_bias_v", "vmax_14_v", "rated_dbm"):
            self.assertNotIn(name, figures)
        self.assertIn("not settled", out)


if __name__ == "__main__":
    unittest.main()

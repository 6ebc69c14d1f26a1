#!/usr/bin/env python3
# =============================================================================
# loop_expected.py    Expected values of the loop model's known-answer tests
# =============================================================================
#
# The loop is solved here by nodal analysis at each frequency with mpmath, apart
# from the model's own closed form, and the figures are pasted into
# loop_tests.cpp.

import mpmath as mp

mp.mp.dps = 40

# ---- the plan's filter at Icp*Kvco/N = 150 uA x 90 MHz/V ---------------------
C1, R2, C2, R3, C3 = mp.mpf("1e-12"), mp.mpf(3700), mp.mpf("31e-12"), mp.mpf(14000), mp.mpf("0.1e-12")
GAIN = mp.mpf("150e-6") * mp.mpf("90e6")
DELAY = mp.mpf("2e-9")


def impedance(f, c3=C3):
    """vctrl over pump current, from the 2x2 nodal matrix of pump node and vctrl."""
    s = 2j * mp.pi * f
    y_branch = 1 / (R2 + 1 / (s * C2))
    g3 = 1 / R3
    a = mp.matrix([[s * C1 + y_branch + g3, -g3], [-g3, s * c3 + g3]])
    v = mp.lu_solve(a, mp.matrix([1, 0]))
    return v[1]


def open_loop(f, gain=GAIN, delay=DELAY, c3=C3):
    s = 2j * mp.pi * f
    return gain * impedance(f, c3) * mp.exp(-s * delay) / s


def crossover(gain=GAIN, delay=DELAY, c3=C3):
    return mp.findroot(lambda lf: mp.log(abs(open_loop(mp.exp(lf), gain, delay, c3))), mp.log(7e6))


def margin(f, gain=GAIN, delay=DELAY, c3=C3):
    # unwrapped: two integrators give -180 at low frequency
    phase = mp.arg(open_loop(f, gain, delay, c3) / (-1))
    return mp.degrees(phase)


def closed(f, gain=GAIN, delay=DELAY, c3=C3):
    l = open_loop(f, gain, delay, c3)
    return abs(l / (1 + l))


def report(name, gain=GAIN, delay=DELAY, c3=C3):
    fc = mp.exp(crossover(gain, delay, c3))
    pm = margin(fc, gain, delay, c3)
    f3 = mp.exp(mp.findroot(lambda lf: closed(mp.exp(lf), gain, delay, c3) - 1 / mp.sqrt(2), mp.log(1.5 * fc)))
    peak_lf = mp.findroot(lambda lf: mp.diff(lambda x: closed(mp.exp(x), gain, delay, c3), lf), mp.log(0.5 * fc))
    peak = 20 * mp.log10(closed(mp.exp(peak_lf), gain, delay, c3))
    print(f"{name}: crossover {mp.nstr(fc, 12)} Hz, margin {mp.nstr(pm, 12)} deg, "
          f"-3 dB {mp.nstr(f3, 12)} Hz, peaking {mp.nstr(peak, 12)} dB")


report("plan loop")
report("plan loop, no delay", delay=mp.mpf(0))
report("plan loop, gain x1.3", gain=GAIN * mp.mpf("1.3"))

# ---- known loops with the divider's ratio --------------------------------------
# The as-built filter (C3 of 20 fF) with the ring's load on vctrl added to C3,
# the pump current and the ring's slope at the lock point, and 1/N taken here.
for n, icp, kvco, load in ((16, "104.5e-6", "2.47e9", "77e-15"), (20, "90.96e-6", "2.9252e9", "50.6e-15")):
    report(f"N = {n}, {icp} A, {kvco} Hz/V, {load} F of ring load",
           gain=mp.mpf(icp) * mp.mpf(kvco) / n, c3=mp.mpf("20e-15") + mp.mpf(load))

# ---- two-node step: C1 beside R2 + C2, 100 uA for 3 ns ------------------------
I, T = mp.mpf("100e-6"), mp.mpf("3e-9")
tau = R2 * C1 * C2 / (C1 + C2)
d = I * R2 * C2 / (C1 + C2) * (1 - mp.exp(-T / tau))
v1 = (I * T + C2 * d) / (C1 + C2)
print(f"two-node: v1 {mp.nstr(v1, 15)} V, v2 {mp.nstr(v1 - d, 15)} V")

# ---- phase step of the sampled linear loop on loop_round.char -----------------
# Band 8 and trim 8 held by the registers, N = 18 (4.5 GHz). Each REF and DIV
# pair puts a charge Icp*e on C1, the filter then runs free for one period, and
# the divider's edge moves by the integral of Kvco*v3/N over that period.
import pathlib

char = pathlib.Path(__file__).resolve().parents[2] / "tests" / "cases" / "loop_round.char"
ring, pump, varactor = [], {}, []
for line in char.read_text().splitlines():
    words = line.split("#")[0].split()
    if not words:
        continue
    if words[0] == "ring" and words[1] == "8":
        ring.append((mp.mpf(words[2]), mp.mpf(words[3])))
        varactor.append((mp.mpf(words[2]), mp.mpf(words[4])))
    elif words[0] == "pump" and words[1] == "8":
        pump[mp.mpf(words[2])] = (mp.mpf(words[3]), mp.mpf(words[4]))


def linear(points, x):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 + (x - x0) / (x1 - x0) * (y1 - y0)
    raise ValueError(x)


N, FREF = 18, mp.mpf("250e6")
TREF = 1 / FREF
target = N * FREF
segment = next((p, q) for p, q in zip(ring, ring[1:]) if p[1] <= target <= q[1])
kvco = (segment[1][1] - segment[0][1]) / (segment[1][0] - segment[0][0])
vlock = segment[0][0] + (target - segment[0][1]) / kvco
pump_points = sorted(pump.items())
icp = (linear([(v, i[0]) for v, i in pump_points], vlock) + linear([(v, i[1]) for v, i in pump_points], vlock)) / 2
c3 = C3_ROUND = mp.mpf("47e-15") + linear(varactor, vlock)
C1r, R2r, C2r, R3r = mp.mpf("1e-12"), mp.mpf(3700), mp.mpf("31e-12"), mp.mpf(14000)

g2, g3 = 1 / R2r, 1 / R3r
# states v1 v2 v3 and the integral of v3
a = mp.matrix(4, 4)
a[0, 0], a[0, 1], a[0, 2] = -(g2 + g3) / C1r, g2 / C1r, g3 / C1r
a[1, 0], a[1, 1] = g2 / C2r, -g2 / C2r
a[2, 0], a[2, 2] = g3 / c3, -g3 / c3
a[3, 2] = 1
e_period = mp.expm(a * TREF)

STEP = mp.mpf("10e-12")
x = mp.matrix([0, 0, 0, 0])
error = -STEP
samples = []
for cycle in range(121):
    samples.append(error)
    x[0] += icp * error / C1r
    x[3] = 0
    x = e_period * x
    error -= TREF * kvco / N * x[3]
print(f"step: vlock {mp.nstr(vlock, 8)} V, kvco {mp.nstr(kvco, 8)} Hz/V, icp {mp.nstr(icp, 8)} A, c3 {mp.nstr(c3, 6)} F")
picked = list(range(0, 12)) + list(range(15, 121, 5))
print("step error ps by cycle:", ", ".join(f"{{{k}, {mp.nstr(samples[k] * 1e12, 6)}}}" for k in picked))

# ============================================================================
# loop.py  ideal difference-equation model of the modulator loop
# ============================================================================
import numpy as np

# ----------------------------------------------------------------------------
# loop coefficients
# ----------------------------------------------------------------------------
# x1(n+1) = leak1 x1(n) + B1 (u(n) - v(n))
# x2(n+1) = leak2 x2(n) + A2 x1(n) - C2 v(n),   v(n) = sign(x2(n))
B1 = 0.125
A2 = 1.0
C2 = 0.25


def run(u, b1=B1, a2=A2, c2=C2, leak1=1.0, leak2=1.0, offset=0.0, x1=0.0, x2=0.0):
    """Bitstream v (+-1) and both states, in units of VREF, for the input sequence u."""
    u = np.asarray(u, dtype=float)
    count = len(u)
    v = np.empty(count)
    state1 = np.empty(count)
    state2 = np.empty(count)
    for n in range(count):
        v[n] = 1.0 if x2 >= 0.0 else -1.0
        state1[n], state2[n] = x1, x2
        x1, x2 = leak1 * x1 + b1 * (u[n] + offset - v[n]), leak2 * x2 + a2 * x1 - c2 * v[n]
    return v, state1, state2


def sine(count, amplitude, frequency, rate):
    return amplitude * np.sin(2 * np.pi * frequency * np.arange(count) / rate)

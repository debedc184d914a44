"""Orthonormal ladder realisation of the Avelog bandpass and its bias currents."""

import numpy as np

F_LOW = 50.0
F_HIGH = 7000.0


def ladder(f_low=F_LOW, f_high=F_HIGH):
    """Butterworth bandpass from the second-order lowpass prototype.

    Returns the entries a1..a4, b4, c1, c3 of the tridiagonal skew-symmetric
    form with damping on state 4, whose controllability Gramian is the identity.
    """
    w_low = 2 * np.pi * f_low
    w_high = 2 * np.pi * f_high
    w0_sq = w_low * w_high
    bandwidth = w_high - w_low

    # s^4 + a4 s^3 + (a1^2 + a2^2 + a3^2) s^2 + a4 (a1^2 + a2^2) s + a1^2 a3^2
    a4 = np.sqrt(2) * bandwidth
    a3 = np.sqrt(w0_sq + bandwidth ** 2)
    a1 = w0_sq / a3
    a2 = np.sqrt(w0_sq - a1 ** 2)
    b4 = np.sqrt(2 * a4)

    a = matrix_a(a1, a2, a3, a4)
    b = np.array([0.0, 0.0, 0.0, b4])

    # numerator bandwidth^2 s^2 gives unity gain at the centre
    num_x1 = _numerator(a, b, 0)
    num_x3 = _numerator(a, b, 2)
    target = np.array([0.0, 0.0, bandwidth ** 2, 0.0, 0.0])
    basis = np.column_stack([num_x1, num_x3])
    (c1, c3), *_ = np.linalg.lstsq(basis, target, rcond=None)
    return dict(a1=a1, a2=a2, a3=a3, a4=a4, b4=b4, c1=c1, c3=c3)


def matrix_a(a1, a2, a3, a4):
    return np.array([
        [0.0, a1, 0.0, 0.0],
        [-a1, 0.0, a2, 0.0],
        [0.0, -a2, 0.0, a3],
        [0.0, 0.0, -a3, -a4],
    ])


def _numerator(a, b, state):
    """Numerator polynomial (s^4 .. s^0) of x_state / u."""
    from scipy.signal import ss2tf
    c = np.zeros((1, 4))
    c[0, state] = 1.0
    num, _ = ss2tf(a, b.reshape(4, 1), c, np.zeros((1, 1)))
    return np.real(num[0])


def realisation(entries=None):
    e = entries or ladder()
    a = matrix_a(e["a1"], e["a2"], e["a3"], e["a4"])
    b = np.array([0.0, 0.0, 0.0, e["b4"]])
    c = np.array([e["c1"], 0.0, e["c3"], 0.0])
    return a, b, c


def response(freq, entries=None):
    a, b, c = realisation(entries)
    out = []
    for f in np.atleast_1d(freq):
        s = 2j * np.pi * f
        out.append(c @ np.linalg.solve(s * np.eye(4) - a, b))
    return np.array(out)


if __name__ == "__main__":
    e = ladder()
    for key, value in e.items():
        print(f"{key} = {value:.4g}")
    a, b, c = realisation(e)
    print("char poly", np.poly(a))
    f = np.logspace(0, 5, 4000)
    mag = np.abs(response(f, e))
    peak = f[np.argmax(mag)]
    above = f[mag >= mag.max() / np.sqrt(2)]
    print(f"peak {mag.max():.4f} at {peak:.0f} Hz, -3 dB {above[0]:.1f} to {above[-1]:.0f} Hz")


# state peaks for a full-scale Manchester packet (on level 1) and a 1 kHz sine of peak 1,
# from a linear run of this realisation
STATE_PEAKS = np.array([0.0504, 0.0278, 0.0094, 0.0049])
MODULATION = 0.8


def scaled(entries=None, peaks=STATE_PEAKS, modulation=MODULATION, row2_ratio=2.0):
    """Realisation in the modulation of each state, xi = x / q.

    q2 to q4 put each state's full-scale peak at the modulation; q1 is then
    raised so that a23 = row2_ratio a21 in the scaled states. With a ratio of
    whole units, a23 against a21 and c3 against c1 (equal by the DC zero,
    c1 a23 = -c3 a21) are built from identical devices.
    """
    a, b, c = realisation(entries)
    q = peaks / modulation
    q[0] = a[1, 2] * q[2] / (-a[1, 0] * row2_ratio)
    scale = np.diag(q)
    inverse = np.diag(1 / q)
    return inverse @ a @ scale, inverse @ b, c @ scale, q


def bias_currents(capacitance, u_eff, input_modulation, entries=None):
    """Coupling currents i = |a'| C U_eff of every term, in amperes.

    u_eff is the thermal voltage divided by the gate coupling of the buffer,
    input_modulation the compressor modulation for a unit input.
    """
    a_s, b_s, _, _ = scaled(entries)
    terms = {}
    for i in range(4):
        for j in range(4):
            if a_s[i, j] != 0:
                terms[f"a{i + 1}{j + 1}"] = abs(a_s[i, j]) * capacitance[i] * u_eff
    terms["b4"] = b_s[3] * capacitance[3] * u_eff / (2 * input_modulation)
    return terms

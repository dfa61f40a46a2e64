"""Small-signal equations of the active back-termination, after the Active Back-Termination thesis."""

import numpy as np

OUT, VG, MID, VC = 0, 1, 2, 3


def _require(condition, message):
    if not np.all(condition):
        raise ValueError(message)


def _admittance(frequency, gm, cgs, rg, rds, gds, cgd, c_out, c_vg, c_mid, r_shunt, c_shunt, gmb, g_vg, cc, rbias,
                c_vc, g_vc):
    """Checked inputs, and the nodal admittance matrix of the cell at each frequency, with the node count."""
    _require(np.isreal(gm) and gm > 0, "gm must be positive")
    _require(np.isreal(rg) and rg > 0, "rg must be positive")
    for name, value in (("cgs", cgs), ("rds", rds), ("gds", gds), ("gmb", gmb), ("cgd", cgd),
                        ("c_out", c_out), ("c_vg", c_vg), ("c_mid", c_mid), ("g_vg", g_vg), ("c_vc", c_vc),
                        ("g_vc", g_vc)):
        _require(np.isreal(value) and value >= 0, f"{name} must not be negative")
    _require((r_shunt is None) == (c_shunt is None), "r_shunt and c_shunt go together")
    if c_shunt is not None:
        _require(r_shunt >= 0, "r_shunt must not be negative")
        _require(c_shunt > 0, "c_shunt must be positive")
    _require((cc is None) == (rbias is None), "cc and rbias go together")
    if cc is not None:
        _require(cc > 0, "cc must be positive")
        _require(rbias > 0, "rbias must be positive")
    else:
        _require((c_vc == 0) & (g_vc == 0), "c_vc and g_vc need the coupled gate, cc and rbias")

    frequency = np.asarray(frequency, dtype=float)
    _require(frequency >= 0, "frequency must not be negative")
    s = 2j * np.pi * frequency.reshape(-1)
    nodes = 4 if cc is not None else 3
    y = np.zeros((s.size, nodes, nodes), dtype=complex)

    def branch(a, b, admittance):
        y[:, a, a] += admittance
        y[:, b, b] += admittance
        y[:, a, b] -= admittance
        y[:, b, a] -= admittance

    def to_ground(a, admittance):
        y[:, a, a] += admittance

    # Rg ends on VG, or on VC with Cc on to VG and Rbias from VG to the AC ground of VGB
    if cc is None:
        branch(OUT, VG, 1 / rg)
    else:
        branch(OUT, VC, 1 / rg)
        branch(VC, VG, s * cc)
        to_ground(VG, 1 / rbias)
        to_ground(VC, s * c_vc + g_vc)
    branch(OUT, VG, s * cgd)
    branch(VG, MID, s * cgs)
    branch(OUT, MID, gds)
    to_ground(OUT, s * c_out)
    to_ground(VG, s * c_vg + g_vg)
    to_ground(MID, s * c_mid)
    if c_shunt is not None:
        to_ground(OUT, s * c_shunt / (1 + s * r_shunt * c_shunt))

    # Ma1's VCCS, drawn out of OUT into MID
    y[:, OUT, VG] += gm
    y[:, OUT, MID] -= gm
    y[:, MID, VG] -= gm
    y[:, MID, MID] += gm
    y[:, OUT, MID] -= gmb
    y[:, MID, MID] += gmb

    # With rds at zero, MID is ground and drops out of the system.
    if rds > 0:
        to_ground(MID, 1 / rds)
    else:
        keep = [node for node in range(nodes) if node != MID]
        y = y[:, keep][:, :, keep]
    return frequency, s, y


def _solve(y, injections):
    """Node voltages for currents injected into the nodes, one column a frequency."""
    drive = np.zeros((y.shape[0], y.shape[1], 1), dtype=complex)
    for node, current in injections.items():
        drive[:, node, 0] = current
    return np.linalg.solve(y, drive)[:, :, 0]


def _index(node, rds):
    """A node's row once MID has dropped out with rds at zero."""
    return node if rds > 0 or node < MID else node - 1


def zin(frequency, gm, cgs, rg, rds=0.0, gds=0.0, cgd=0.0, c_out=0.0, c_vg=0.0, c_mid=0.0,
        r_shunt=None, c_shunt=None, gmb=0.0, g_vg=0.0, cc=None, rbias=None, c_vc=0.0, g_vc=0.0):
    """Impedance looking into OUT of the termination cell, from the nodal equations of OUT, VG, MID and,
    with the gate AC-coupled, VC.

    Ma1 is a VCCS gm (v_VG - v_MID) from OUT to MID with gds across it, cgs from VG to MID and cgd
    from VG to OUT. Its body sits at ground, so gmb adds gmb (0 - v_MID) to the VCCS. Ma2 is
    the resistor rds from MID to ground, with c_mid beside it. c_out and c_vg
    are everything else from OUT and VG to ground. The replica's feed, r_shunt in series with
    c_shunt from OUT to ground, is given with both values or not at all. g_vg is the output
    conductance of whatever else holds VG.

    Without cc, Rg runs from OUT to VG. With cc and rbias, Rg runs from OUT to VC, the coupling
    capacitor cc from VC to VG, and rbias from VG to VGB, which is AC ground; c_vc and g_vc are
    everything else at VC.

    With only gm, cgs and rg this is Active Back-Termination thesis, equation 3-9, and rds adds in
    series for as long as gds, gmb, cgd and the capacitances to ground stay zero. At DC it is
    rds + (1 + gmb rds)/(gm + gds), and with the gate AC-coupled it is Ma1 as a current source.
    """
    frequency, _, y = _admittance(frequency, gm, cgs, rg, rds, gds, cgd, c_out, c_vg, c_mid, r_shunt, c_shunt,
                                  gmb, g_vg, cc, rbias, c_vc, g_vc)
    voltage = _solve(y, {OUT: 1.0})[:, OUT]
    return complex(voltage[0]) if frequency.ndim == 0 else voltage.reshape(frequency.shape)


def ac_share(frequency, gm, cgs, rg, k, z0, rds=0.0, gds=0.0, cgd=0.0, c_out=0.0, c_vg=0.0, c_mid=0.0,
             r_shunt=None, c_shunt=None, gmb=0.0, g_vg=0.0, cc=None, rbias=None, c_vc=0.0, g_vc=0.0,
             bond_h=0.5e-9, pin_f=0.2e-12):
    """The switched current's share that reaches a z0 load behind the bond wire and pin, and Ma1's own
    current against the switched one, both complex, with switch A and the bias driver driven in
    anti-phase: 1 A more sunk at OUT while the bias driver draws 1/k A less out of its node (VC with
    the gate AC-coupled, else VG).

    At mid-band with the gate coupled and no capacitance this is the delivered share of the Active
    Back-Termination thesis, section 3-3-2, rg/(rg + z0) for a diode-like Ma1 and k = 1 + rg/z0.
    """
    _require(np.isreal(k) and k > 0, "k must be positive")
    _require(np.isreal(z0) and z0 > 0, "z0 must be positive")
    _require((bond_h >= 0) & (pin_f >= 0), "bond_h and pin_f must not be negative")
    frequency, s, y = _admittance(frequency, gm, cgs, rg, rds, gds, cgd, c_out, c_vg, c_mid, r_shunt, c_shunt,
                                  gmb, g_vg, cc, rbias, c_vc, g_vc)

    # the load: pin capacitance at the pad, then the bond wire into z0
    line = 1 / (s * bond_h + z0)
    y[:, OUT, OUT] += s * pin_f + line
    driver = VC if cc is not None else VG
    voltage = _solve(y, {OUT: -1.0, _index(driver, rds): 1.0 / k})
    out = voltage[:, OUT]
    gate = voltage[:, _index(VG, rds)]
    mid = voltage[:, _index(MID, rds)] if rds > 0 else 0.0
    load = -out * line
    ma1 = gm * (gate - mid) + gds * (out - mid) - gmb * mid
    if frequency.ndim == 0:
        return complex(load[0]), complex(ma1[0])
    return load.reshape(frequency.shape), ma1.reshape(frequency.shape)


def package_plane(z_die, frequency, bond_h=0.5e-9, pin_f=0.2e-12):
    """The die's impedance seen from the package side of the bond wire, with the pin capacitance at
    the die end of the wire."""
    _require(np.asarray(frequency) >= 0, "frequency must not be negative")
    _require((bond_h >= 0) & (pin_f >= 0), "bond_h and pin_f must not be negative")
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    z_die = np.asarray(z_die, dtype=complex)
    pad = z_die / (1 + s * pin_f * z_die)
    return pad + s * bond_h


def reflection(z, z_ref):
    """Reflection coefficient of z against the real reference z_ref."""
    _require(np.isreal(z_ref) and np.all(np.asarray(z_ref) > 0), "z_ref must be a positive resistance")
    z = np.asarray(z, dtype=complex)
    gamma = (z - z_ref) / (z + z_ref)
    return complex(gamma) if gamma.ndim == 0 else gamma


def return_loss_db(z, z_ref):
    return -20 * np.log10(np.abs(reflection(z, z_ref)))


def rds_constant_gm(a, b, rref):
    """Channel resistance of the deep-triode Ma2 under the constant-gm bias, Active Back-Termination
    thesis, equation 3-10, with a = (W/L)Ms2 / (W/L)Ms1 and b = (W/L)Ma2 / (W/L)Ms1 (equation 3-11)."""
    _require(a > 1, "a must be above 1 for the beta multiplier to have a solution")
    _require(b > 0, "b must be positive")
    _require(rref > 0, "rref must be positive")
    root = np.sqrt(a)
    return root * rref / (2 * (root - 1) * b)


def b_for_rds(rds, a, rref):
    """The ratio b of equation 3-11 that gives rds."""
    _require(a > 1, "a must be above 1 for the beta multiplier to have a solution")
    _require(rds > 0, "rds must be positive")
    _require(rref > 0, "rref must be positive")
    root = np.sqrt(a)
    return root * rref / (2 * (root - 1) * rds)


def k_for(rg, z0):
    """Current ratio k of the bias driver that holds Vg still, Active Back-Termination thesis, section 3-3-2."""
    _require(rg > 0, "rg must be positive")
    _require(z0 > 0, "z0 must be positive")
    return 1 + rg / z0


def delivered_share(gm, gds, rds, rg, k, z0, gmb=0.0):
    """Share of the switched current Imod that reaches a z0 load at mid-band.

    Switch A sinks i_a at OUT and the bias driver draws i_b out of VG, with VG otherwise floating. Rg
    then carries i_b, so v_VG = v_OUT - rg i_b, and Ma1 over rds carries H v_VG + (G - H) v_OUT.
    KCL at OUT gives the load current i_a + (1 - H rg) i_b over 1 + G z0, and the step i_a = Imod,
    i_b = -Imod/k between the two states gives

        (1 - 1/k + H rg / k) / (1 + G z0),

    with G = (gm + gds) / (1 + (gm + gds + gmb) rds) and H = gm / (1 + (gm + gds + gmb) rds), gmb
    being Ma1's body transconductance with its body at ground. It is rg/(rg + z0) for G = H = 1/z0
    and k = 1 + rg/z0.
    """
    _require(gm > 0, "gm must be positive")
    _require((gds >= 0) & (rds >= 0) & (gmb >= 0), "gds, gmb and rds must not be negative")
    _require(rg > 0, "rg must be positive")
    _require(k > 0, "k must be positive")
    _require(z0 > 0, "z0 must be positive")
    stack = 1 + (gm + gds + gmb) * rds
    g = (gm + gds) / stack
    h = gm / stack
    return (1 - 1 / k + h * rg / k) / (1 + g * z0)


def compensation_current(vo, vg, k, z0, io):
    """Feed-forward current Ic at Vg, Active Back-Termination thesis, equation 3-12.

    A positive Ic is drawn out of Vg to ground, alongside the bias driver's Io/k. Section 3-4-2 and
    figure 3-11(a) place Ic at Vg to make up for the change in Io/k and keep the DC current in Rg
    fixed, and KCL at Vg with Rg = (k - 1) z0, (Vo - Vg)/Rg = Ic + Io/k, is equation 3-12 in that
    sense. A negative Ic must be fed into Vg.

    Vo is taken in the data state in which the bias driver draws Io/k (switch A off, OUT high). That
    level is OUT low plus Io Rg/k, so Ic also equals (Vo_low - Vg)/Rg. With OUT low below Vg at
    40 mA, Ic is negative and Vg has to be fed.
    """
    _require(k > 1, "k must be above 1")
    _require(z0 > 0, "z0 must be positive")
    return (vo - vg) / ((k - 1) * z0) - io / k


def renormalise(s, z_from, z_to):
    """S-parameters of an N-port, shape (..., N, N), moved from the real reference z_from to z_to, each
    one value for every port or a value per port.

    The route is that of Active Back-Termination thesis, equations 2-3 to 2-7, in matrix form:
    normalised Z from S at z_from, de-normalised with z_from, normalised with z_to, and back to S.
    """
    s = np.asarray(s, dtype=complex)
    _require(s.ndim >= 2 and s.shape[-1] == s.shape[-2], "s must have shape (..., N, N)")
    ports = s.shape[-1]
    roots = []
    for name, value in (("z_from", z_from), ("z_to", z_to)):
        value = np.asarray(value)
        _require(value.ndim == 0 or value.shape == (ports,), f"{name} must be one value or one for each of {ports} ports")
        _require(bool(np.all(np.isreal(value))) and bool(np.all(np.real(value) > 0)), f"{name} must be positive and real")
        roots.append(np.diag(np.sqrt(np.broadcast_to(np.real(value), (ports,)))))

    identity = np.eye(ports)
    z_normalised = (identity + s) @ np.linalg.inv(identity - s)
    scale = roots[0] @ np.linalg.inv(roots[1])
    z_new = scale @ z_normalised @ scale
    return (z_new - identity) @ np.linalg.inv(z_new + identity)


def shunt_peaking(frequency, r, l, c):
    """Impedance of r in series with l, in parallel with c, Active Back-Termination thesis, equation 3-13."""
    _require((r > 0) & (l >= 0) & (c >= 0), "r must be positive and l, c not negative")
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return r * (s * l / r + 1) / (s**2 * l * c + s * r * c + 1)


def peaking_m(r, l, c):
    """Ratio m of the RC to the L/R time constant, Active Back-Termination thesis, equation 3-14.
    Without an inductor m is infinite."""
    _require((r > 0) & (l >= 0) & (c > 0), "r and c must be positive and l not negative")
    if l == 0:
        return np.inf
    return r * c / (l / r)


def bandwidth_ratio(m):
    """Bandwidth with shunt peaking over that without, Active Back-Termination thesis, equation 3-15.

    The outer root covers both terms, the reading that reproduces the thesis's table 3-2 (1.85 at
    m = 1.41). m = inf is no inductor and gives 1.
    """
    m = np.asarray(m, dtype=float)
    _require(m >= 0, "m must not be negative")
    with np.errstate(invalid="ignore", over="ignore"):
        a = -m**2 / 2 + m + 1
        root = np.sqrt(a**2 + m**2)

        # Where a is negative, a + root loses its digits to cancellation at large m, so it is
        # taken as m^2 / (root - a) there.
        square = np.where(a >= 0, a + root, m**2 / (root - a))
    ratio = np.where(np.isinf(m), 1.0, np.sqrt(square))
    return float(ratio) if ratio.ndim == 0 else ratio

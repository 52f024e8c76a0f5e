"""cfamp model on the parameters of the block runs (JSON, as model/bench.py writes them).

    python3 model/cfamp.py PARAMS.json
"""
import cmath
import json
import math
import sys

K_B = 1.380649e-23         # J/K
F_GAIN = 1e3               # Hz, where gain error and mid-band gain are taken
NOISE_BAND = (10.0, 10e6)  # Hz, the noise row's band
SETTLE_TOL = 0.01          # of the step

SCALARS = ("cin_ff", "cfb_ff", "cin_ref_ff", "cfb_ref_ff", "cp_ff", "c_oi_ff", "c_load_pf",
           "g_fb_ps", "i_tail_ua", "temp_c", "step_v")
POSITIVE = ("cin_ff", "cfb_ff", "cin_ref_ff", "cfb_ref_ff", "c_load_pf", "g_fb_ps", "i_tail_ua",
            "step_v")
TABLES = {"a": ("a_f_hz", "a_re", "a_im"), "vn": ("vn_f_hz", "vn_v_rthz")}


class ParamError(Exception):
    """The parameter file is missing, unreadable, or lacks or garbles a parameter."""


def _number(name, v):
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise ParamError(f"parameter '{name}' is not a finite number: {v!r}")
    return float(v)


def load(path):
    """The parameters of a JSON file, every one present and numeric; ParamError otherwise."""
    try:
        with open(path) as f:
            raw = json.load(f)
    except OSError as e:
        raise ParamError(f"cannot read {path}: {e.strerror}") from None
    except json.JSONDecodeError as e:
        raise ParamError(f"{path}: not JSON: {e.msg} at line {e.lineno}") from None
    if not isinstance(raw, dict):
        raise ParamError(f"{path}: not a JSON object")
    p = {}
    for name in SCALARS:
        if name not in raw:
            raise ParamError(f"{path}: parameter '{name}' is missing")
        p[name] = _number(name, raw[name])
    for name in POSITIVE:
        if p[name] <= 0:
            raise ParamError(f"{path}: parameter '{name}' must be positive, is {p[name]}")
    if p["cp_ff"] < 0:
        raise ParamError(f"{path}: parameter 'cp_ff' must not be negative, is {p['cp_ff']}")
    if p["cfb_ff"] + p["c_oi_ff"] <= 0:
        raise ParamError(f"{path}: parameter 'c_oi_ff' ({p['c_oi_ff']}) cancels Cfb "
                         f"({p['cfb_ff']})")
    for cols in TABLES.values():
        n = None
        for name in cols:
            if name not in raw:
                raise ParamError(f"{path}: table '{name}' is missing")
            if not isinstance(raw[name], list) or len(raw[name]) < 2:
                raise ParamError(f"{path}: table '{name}' is not a list of two or more numbers")
            p[name] = [_number(name, v) for v in raw[name]]
            if n is not None and len(p[name]) != n:
                raise ParamError(f"{path}: table '{name}' has {len(p[name])} rows, not {n}")
            n = len(p[name])
        f = p[cols[0]]
        if f[0] <= 0 or any(b <= a for a, b in zip(f, f[1:])):
            raise ParamError(f"{path}: '{cols[0]}' is not positive and rising")
    return p


def worst(values):
    """(where, value) of the largest value of {where: value}; ValueError when empty."""
    if not values:
        raise ValueError("no values to pick the worst from")
    where = max(values, key=lambda k: values[k])
    return where, values[where]


def _interp(x, xs, ys):
    """Linear interpolation of ys at x; x within xs."""
    if not xs[0] * (1 - 1e-9) <= x <= xs[-1] * (1 + 1e-9):
        raise ValueError(f"{x:.4g} Hz outside the table ({xs[0]:.4g}-{xs[-1]:.4g} Hz)")
    for i in range(1, len(xs)):
        if x <= xs[i] or i == len(xs) - 1:
            x0, x1 = xs[i - 1], xs[i]
            return ys[i - 1] + (ys[i] - ys[i - 1]) * (x - x0) / (x1 - x0)


def _unwrap(ph):
    out, turn = [ph[0]], 0.0
    for a, b in zip(ph, ph[1:]):
        if b - a > math.pi:
            turn -= 2 * math.pi
        elif b - a < -math.pi:
            turn += 2 * math.pi
        out.append(b + turn)
    return out


def _trapz_logf(f, y):
    """Integral of y df over the table's f, trapezoids in ln f (power laws stay accurate)."""
    return sum(0.5 * (y[i] * f[i] + y[i + 1] * f[i + 1]) * math.log(f[i + 1] / f[i])
               for i in range(len(f) - 1))


class Model:
    def __init__(self, p):
        self.p = p
        self.cin = p["cin_ff"] * 1e-15
        self.cfb = p["cfb_ff"] * 1e-15
        self.cp = p["cp_ff"] * 1e-15
        # the core's own feedthrough from out to inn (its pair's Cgd on the boosted xn) adds
        # to Cfb: the whole in-out capacitance
        self.cf = self.cfb + p["c_oi_ff"] * 1e-15
        self.cl = p["c_load_pf"] * 1e-12
        self.g_fb = p["g_fb_ps"] * 1e-12
        # A(f) tabulated: ln|A| and continuous phase, interpolated in log f
        a = [complex(r, i) for r, i in zip(p["a_re"], p["a_im"])]
        if abs(a[0].imag) > abs(a[0].real) or a[0].real <= 0:
            raise ParamError("A(f) at the table's low end is not positive: not the core's "
                             "non-inverting gain")
        self.lf = [math.log(f) for f in p["a_f_hz"]]
        self.la = [math.log(abs(v)) for v in a]
        self.pa = _unwrap([cmath.phase(v) for v in a])

    # Razavi, "Design of Analog CMOS Integrated Circuits", chapter "Switched-Capacitor
    # Circuits", section "Precision Considerations": feedback factor of a capacitive amplifier
    def beta(self):
        return self.cf / (self.cin + self.cfb + self.cp)

    def a(self, f):
        lf = math.log(f)
        return cmath.rect(math.exp(_interp(lf, self.lf, self.la)), _interp(lf, self.lf, self.pa))

    def t(self, f):
        return self.a(f) * self.beta()

    # fbnet: the pseudo-resistor's conductance in parallel with Cfb, a first-order high-pass
    def y_fb(self, f):
        return self.g_fb + 2j * math.pi * f * self.cf

    def h_hp(self, f):
        """s Cf / (G + s Cf)"""
        return 2j * math.pi * f * self.cf / self.y_fb(f)

    def f_hp(self):
        return self.g_fb / (2 * math.pi * self.cf)

    # Razavi, chapter "Feedback", section "General Considerations": closed-loop gain T/(1+T)
    def gain(self, f):
        t = self.t(f)
        return -(self.cin / self.cf) * t / (1 + t) * self.h_hp(f)

    # against the bench's reference instances, as the transistors' figure (their own draws
    # under mismatch; equal to the amplifier's Cin / Cfb at a corner)
    def gain_err_pct(self, f=F_GAIN):
        ideal = self.p["cin_ref_ff"] / self.p["cfb_ref_ff"]
        return 100.0 * abs(abs(self.gain(f)) / ideal - 1.0)

    # dominant pole and gain-bandwidth of the tabulated A(f); crossover fc = beta GBW
    # (Razavi, chapter "Stability and Frequency Compensation", section "Frequency Compensation")
    def a0(self):
        return math.exp(self.la[0])

    def f_p1(self):
        target = self.la[0] - 0.5 * math.log(2)
        for i in range(1, len(self.la)):
            if self.la[i] <= target:
                x = self.lf[i - 1] + (target - self.la[i - 1]) * (self.lf[i] - self.lf[i - 1]) / (
                    self.la[i] - self.la[i - 1])
                return math.exp(x)
        raise ValueError("A(f) never falls 3 dB within the table")

    def gbw(self):
        return self.a0() * self.f_p1()

    def fc(self):
        return self.beta() * self.gbw()

    def pm_deg(self):
        """180 deg + phase of A at fc: what the dominant pole leaves, less the non-dominant
        poles and booster doublets (positive where they lead)."""
        return 180.0 + math.degrees(_interp(math.log(self.fc()), self.lf, self.pa))

    # Johns & Martin, "Analog Integrated Circuit Design", chapter "Basic Opamp Design and
    # Compensation", section "Slew Rate": SR = I_tail / C_L
    def sr(self):
        return self.p["i_tail_ua"] * 1e-6 / self.cl

    def t_linear(self, tol):
        """Time for the loop's step error to stay within tol: one pole, or for PM < 90 deg the
        two-pole loop w_u / (s (1 + s / w_nd)) with tan(PM) = w_nd / w_u (Ogata, "Modern
        Control Engineering", chapter "Transient and Steady-State Response Analyses", section
        "Second-Order Systems")."""
        wu = 2 * math.pi * self.fc()
        pm = math.radians(self.pm_deg())
        if pm >= math.pi / 2:
            return math.log(1 / tol) / wu
        wnd = wu * math.tan(pm)
        wn = math.sqrt(wu * wnd)
        z = 0.5 * math.sqrt(wnd / wu)
        if z < 1:
            wd = wn * math.sqrt(1 - z * z)

            def err(t):
                k = z / math.sqrt(1 - z * z)
                return math.exp(-z * wn * t) * (math.cos(wd * t) + k * math.sin(wd * t))
        elif z == 1:
            def err(t):
                return (1 + wn * t) * math.exp(-wn * t)
        else:
            p1, p2 = wn * (z - math.sqrt(z * z - 1)), wn * (z + math.sqrt(z * z - 1))

            def err(t):
                return (p2 * math.exp(-p1 * t) - p1 * math.exp(-p2 * t)) / (p2 - p1)
        t_end = 40 * math.log(1 / tol) / wu
        n = 40000
        last = 0.0
        for k in range(n + 1):
            t = t_end * k / n
            if abs(err(t)) > tol:
                last = t
        return last + t_end / n

    def t_settle(self):
        """Slew while the linear response would ask for more than SR, then settle linearly
        from what is left (Johns & Martin, as above)."""
        step = self.p["step_v"]
        wu = 2 * math.pi * self.fc()
        left = min(step, self.sr() / wu)
        t_slew = (step - left) / self.sr()
        return t_slew + self.t_linear(SETTLE_TOL * step / left)

    # Razavi, chapter "Noise": the core's input-referred density times the noise gain, and the
    # pseudo-resistor's 4kTG through the feedback admittance (no gate current into inn)
    def s_i(self):
        return 4 * K_B * (self.p["temp_c"] + 273.15) * self.g_fb

    def noise_gain(self, f):
        """(Cin + Cfb + Cp) / Cf in band: 1 / beta"""
        s = 2j * math.pi * f
        return (self.g_fb + s * (self.cin + self.cfb + self.cp)) / self.y_fb(f)

    def noise_gain_in(self):
        """(Cin + Cfb + Cp) / Cin: the core's input noise at the amplifier's input"""
        return (self.cin + self.cfb + self.cp) / self.cin

    def s_out(self, f, vn):
        t = self.t(f)
        loop = abs(t / (1 + t)) ** 2
        return loop * (vn ** 2 * abs(self.noise_gain(f)) ** 2 + self.s_i() / abs(self.y_fb(f)) ** 2)

    def vn_out(self):
        f, vn = self.p["vn_f_hz"], self.p["vn_v_rthz"]
        if f[0] > NOISE_BAND[0] * (1 + 1e-9) or f[-1] < NOISE_BAND[1] * (1 - 1e-9):
            raise ParamError(f"the noise table ({f[0]:.4g}-{f[-1]:.4g} Hz) does not cover "
                             f"{NOISE_BAND[0]:.4g}-{NOISE_BAND[1]:.4g} Hz")
        lo, hi = NOISE_BAND[0] * (1 - 1e-9), NOISE_BAND[1] * (1 + 1e-9)
        band = [(x, v) for x, v in zip(f, vn) if lo <= x <= hi]
        fs = [x for x, _ in band]
        return math.sqrt(_trapz_logf(fs, [self.s_out(x, v) for x, v in band]))

    def vn_in(self):
        return self.vn_out() / abs(self.gain(F_GAIN))

    def results(self):
        return {
            "a0_db": 20 * math.log10(self.a0()),
            "beta": self.beta(),
            "noise_gain_in": self.noise_gain_in(),
            "f_p1_hz": self.f_p1(),
            "gbw_hz": self.gbw(),
            "fc_hz": self.fc(),
            "pm_deg": self.pm_deg(),
            "f_hp_hz": self.f_hp(),
            "gain_err_pct": self.gain_err_pct(),
            "sr_v_us": self.sr() * 1e-6,
            "t_settle_us": self.t_settle() * 1e6,
            "vn_in_uv": self.vn_in() * 1e6,
        }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 model/cfamp.py PARAMS.json")
        return 2
    try:
        res = Model(load(argv[1])).results()
    except (ParamError, ValueError) as e:
        print(f"cfamp model: {e}")
        return 1
    for k, v in res.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Known-answer part for the procedure's tests."""

import math
from dataclasses import dataclass

from trim.procedure import K_OVER_Q, T_KELVIN

EA = 1.056  # eV
XIS = 2.3
NF = 1.018
IS = 1.2e-17  # A, at Nx = 1
T0 = 300.15  # K, the model's TNOM (27 C)


@dataclass
class KnownPart:
    """The core's design equations with set parameters, measured as the transistors would be:

        V_BE = NF*V_T*ln(I/IS(T)),  IS(T) = IS*[(T/T0)^XIS * exp(-EA*(1 - T/T0)/(k*T))]^(1/NF)
        I_Q2*R1(s) = V_BE1 + vos - V_BE2                      (the amplifier holds tap = A + vos)
        I_A = I_Q1 + V_BE1/R2,  I_B = I_Q2 + (V_BE1 + vos + I_Q2*R(d->t_s))/R2,  I_A = (1+eps)*I_B
        V_out = m * I_A * R_tap(L)

    Every resistor comes from trim.design times a sheet-resistance scale.
    """

    design: object = None
    rsh_scale: float = 1.0  # all resistors together (process)
    m: float = 0.5  # I_out / I_A
    eps: float = 0.0  # mirror A/B mismatch
    vos: float = 0.0  # amplifier input offset, V(tap) - V(A), volts
    is1_scale: float = 1.0  # Q1's area draw
    is2_scale: float = 1.0  # Q2's (eight devices together) area draw
    area_ratio: float = 8.0

    def __post_init__(self):
        if self.design is None:
            from trim import design
            self.design = design

    def _is(self, kelvin, scale):
        return scale * IS * ((kelvin / T0) ** XIS * math.exp(-EA * (1 - kelvin / T0) / (K_OVER_Q * kelvin))) ** (1 / NF)

    def currents(self, temp_c, slope):
        """(I_Q1, I_Q2, V_BE1, I_A) of the solved core."""
        d, kelvin = self.design, temp_c + T_KELVIN
        nvt = NF * K_OVER_Q * kelvin
        r2 = d.r2(temp_c) * self.rsh_scale
        r1 = d.r1(slope, temp_c) * self.rsh_scale
        rdk = d.r_d_tap(slope, temp_c) * self.rsh_scale
        is1 = self._is(kelvin, self.is1_scale)
        is2 = self._is(kelvin, self.is2_scale * self.area_ratio)

        def q2_current(vbe1):
            # I_Q2*R1 + NF*V_T*ln(I_Q2/IS2) = vbe1 + vos, rising in I_Q2: bisect in log space
            lo, hi = 1e-15, 1e-2
            for _ in range(200):
                mid = math.sqrt(lo * hi)
                if mid * r1 + nvt * math.log(mid / is2) > vbe1 + self.vos:
                    hi = mid
                else:
                    lo = mid
            return math.sqrt(lo * hi)

        def residual(iq1):
            vbe1 = nvt * math.log(iq1 / is1)
            iq2 = q2_current(vbe1)
            i_b = iq2 + (vbe1 + self.vos + iq2 * rdk) / r2
            return iq1 + vbe1 / r2 - (1 + self.eps) * i_b, iq2, vbe1

        lo, hi = 1e-12, 1e-3
        for _ in range(200):
            mid = math.sqrt(lo * hi)
            if residual(mid)[0] > 0:
                hi = mid
            else:
                lo = mid
        iq1 = math.sqrt(lo * hi)
        _, iq2, vbe1 = residual(iq1)
        return iq1, iq2, vbe1, iq1 + vbe1 / r2

    def measure(self, temp_c, level, slope):
        i_a = self.currents(temp_c, slope)[3]
        return self.m * i_a * self.design.r_tap(level, temp_c) * self.rsh_scale

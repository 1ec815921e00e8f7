"""The bhasar converter as its equations.

Each side's array holds 1024 half-units Cu of cap_mim_m3_1: a dummy of two and, for each of
the nine weights k, two halves of 2^k. Its top plate also carries a parasitic Cp (the off
switch, the comparator's input, the route), so the sampled charge sits on Ctot = Ct + Cp.
Switching one half of weight k between vss and vref moves the top plate by

    step_k = vref * C_half_k / Ctot,

which the CDAC block simulation measures directly, settling and reference included. The
input is sampled onto Ctot as it is, so the DAC's full scale shrinks by Ct/Ctot against
the input's: that is the converter's gain error.

A conversion makes ten decisions on the top-plate difference

    v = v_sample + n_kTC - sum of the steps switched so far,   decision = v + n_i > trip,

with the comparator's input-referred noise n_i (rms noise_v) fresh at each decision, the
sampled kT/C noise n_kTC (rms sqrt(2 k T / Ctot), both sides), and trip the calibrated
residual offset. A high decision i (dec_p wins) moves the p side's vref half of weight
9 - i to vss and the n side's vss half to vref, lowering v by both steps; a low one moves
the other two halves, raising v. The code holds the decisions from the first, its MSB.

The comparator's decision also kicks the floating top plates, by an amount that depends on
whether it repeats the decision before it. With s_i = +1 for a high decision and -1 for a
low one, and step_i the two halves' steps that decision i switches,

    v_(i+1) = v_i - s_i (step_i + kick_i),
    kick_i  = kick_change  if s_i != s_(i-1),   kick_repeat  if s_i = s_(i-1),

where s_0 is the previous conversion's last decision. A positive kick adds to the array's
step. The first conversion of a record follows a given last decision (low by default).

CDAC mismatch follows the kit's law for cap_mim_m3_1: a relative sigma of 0.47 % over the
square root of the area in um2, here the 1.5 um x 1.5 um half-unit's 2.25 um2, so a half
of 2^k units has sigma 0.313 % / sqrt(2^k).
"""

from dataclasses import dataclass, field, replace
import math

import numpy as np

BOLTZMANN = 1.380649e-23
WEIGHTS = 9
HALF_UNITS = 1024
UNIT_AREA_UM2 = 1.5 * 1.5
MIM_MISMATCH_PCT_UM = 0.47
UNIT_SIGMA = MIM_MISMATCH_PCT_UM / 100 / math.sqrt(UNIT_AREA_UM2)
DUMMY_HALF_UNITS = 2
FULL_SCALE_V = 2.4
LSB_V = FULL_SCALE_V / 1024


@dataclass(frozen=True)
class Side:
    """One array: the top-plate step of each weight's two halves, and its capacitances."""
    step_dn_v: tuple      # vref half of weight k to vss: top plate falls by this
    step_up_v: tuple      # vss half of weight k to vref: top plate rises by this
    unit_f: float         # one half-unit Cu at this corner
    total_f: float        # Ctot = Ct + Cp

    @property
    def array_f(self):
        return HALF_UNITS * self.unit_f

    @property
    def parasitic_f(self):
        return self.total_f - self.array_f

    @property
    def gain(self):
        """Ct / Ctot: the DAC's steps against the sampled input."""
        return self.array_f / self.total_f

    def mismatched(self, rng):
        """This array with each half's capacitance drawn by the kit's mismatch law; the
        parasitic and the reference that each step holds stay as simulated."""
        sizes = 2.0 ** np.arange(WEIGHTS)
        dn = sizes * (1 + UNIT_SIGMA / np.sqrt(sizes) * rng.standard_normal(WEIGHTS))
        up = sizes * (1 + UNIT_SIGMA / np.sqrt(sizes) * rng.standard_normal(WEIGHTS))
        dummy = DUMMY_HALF_UNITS * (1 + UNIT_SIGMA / math.sqrt(DUMMY_HALF_UNITS) * rng.standard_normal())
        array = (dn.sum() + up.sum() + dummy) * self.unit_f
        total = self.parasitic_f + array
        scale = self.total_f / total
        return replace(self,
                       step_dn_v=tuple(np.asarray(self.step_dn_v) * dn / sizes * scale),
                       step_up_v=tuple(np.asarray(self.step_up_v) * up / sizes * scale),
                       total_f=total)


@dataclass(frozen=True)
class Converter:
    p: Side
    n: Side
    noise_v: float        # comparator's input-referred noise, rms
    trip_v: float         # calibrated residual: the input difference where decisions turn high
    temp_c: float
    kick_change_v: float = 0.0    # extra move after a decision that differs from the one before
    kick_repeat_v: float = 0.0    # extra move after a decision that repeats it

    @property
    def ktc_v(self):
        """Sampled kT/C noise of the differential input, rms."""
        kelvin = self.temp_c + 273.15
        return math.sqrt(BOLTZMANN * kelvin * (1 / self.p.total_f + 1 / self.n.total_f))

    @property
    def full_scale_v(self):
        """The input difference that the nine weights' steps span, each way."""
        high = sum(self.p.step_dn_v) + sum(self.n.step_up_v)
        low = sum(self.p.step_up_v) + sum(self.n.step_dn_v)
        return (high + low) / 2 * 1024 / 1022

    def mismatched(self, rng):
        return replace(self, p=self.p.mismatched(rng), n=self.n.mismatched(rng))

    @property
    def high_steps_v(self):
        """Each weight's move of the input difference after a high decision: the p side's vref
        half falls, the n side's vss half rises."""
        return np.asarray(self.p.step_dn_v) + np.asarray(self.n.step_up_v)

    @property
    def low_steps_v(self):
        """Each weight's move after a low decision, the other halves."""
        return np.asarray(self.p.step_up_v) + np.asarray(self.n.step_dn_v)

    def params(self):
        """The parameters as plain numbers, the form of the model bench's params.json."""
        return {"temp_c": self.temp_c, "noise_v": self.noise_v, "trip_v": self.trip_v,
                "kick_change_v": self.kick_change_v, "kick_repeat_v": self.kick_repeat_v,
                "sides": {name: {"step_dn_v": list(side.step_dn_v), "step_up_v": list(side.step_up_v),
                                 "unit_f": side.unit_f, "total_f": side.total_f}
                          for name, side in (("p", self.p), ("n", self.n))}}

    @classmethod
    def from_params(cls, params):
        sides = {name: Side(step_dn_v=tuple(side["step_dn_v"]), step_up_v=tuple(side["step_up_v"]),
                            unit_f=side["unit_f"], total_f=side["total_f"])
                 for name, side in params["sides"].items()}
        return cls(p=sides["p"], n=sides["n"], noise_v=params["noise_v"], trip_v=params["trip_v"],
                   temp_c=params["temp_c"], kick_change_v=params.get("kick_change_v", 0.0),
                   kick_repeat_v=params.get("kick_repeat_v", 0.0))

    def convert(self, inputs, rng=None, previous=False):
        """Codes of the input differences, converted in their order; noise only when given a
        random generator. previous is the last decision before the first conversion."""
        v = np.array(inputs, dtype=float, ndmin=1)
        if rng is not None:
            v = v + self.ktc_v * rng.standard_normal(v.shape)
        noise = [self.noise_v * rng.standard_normal(v.shape) if rng is not None else 0.0
                 for _ in range(10)]
        if self.kick_change_v == 0 and self.kick_repeat_v == 0:
            return self._search(v, noise, previous)[0]

        # each conversion's first kick hangs on the one before: search from both last
        # decisions, then follow the record's chain
        after_low = self._search(v, noise, np.zeros(v.shape, dtype=bool))
        after_high = self._search(v, noise, np.ones(v.shape, dtype=bool))
        code = np.zeros(v.shape, dtype=int)
        last = bool(previous)
        for j in range(len(v)):
            codes, lasts = after_high if last else after_low
            code[j] = codes[j]
            last = bool(lasts[j])
        return code

    def _search(self, v, noise, previous):
        """Ten decisions on each input difference; returns the codes and the last decisions."""
        code = np.zeros(v.shape, dtype=int)
        high_step, low_step = self.high_steps_v, self.low_steps_v
        for i in range(1, 11):
            decision = v + noise[i - 1] > self.trip_v
            code += decision.astype(int) << (10 - i)
            if i < 10:
                k = 9 - i
                kick = np.where(decision != previous, self.kick_change_v, self.kick_repeat_v)
                v = np.where(decision, v - high_step[k] - kick, v + low_step[k] + kick)
            previous = decision
        return code, decision


def coherent_sine(count, cycles, amplitude_v, phase=0.3):
    """Input differences of a coherent sine, `cycles` periods in `count` samples."""
    if math.gcd(count, cycles) != 1:
        raise ValueError("a coherent record needs cycles prime to the sample count")
    t = np.arange(count)
    return amplitude_v * np.sin(2 * math.pi * cycles * t / count + phase)

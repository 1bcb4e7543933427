"""ORIT channel during the offset calibration, written as its equations.

Every parameter is a figure of the channel's own short benches at one corner and mismatch
sample (model/parameters.py). Voltages are differential output voltages in mV.
"""

from dataclasses import dataclass

import numpy as np

BITS = 6
MIDSCALE = 1 << (BITS - 1)
SOURCE_OFFSET_UA = 5.0


@dataclass
class Channel:
    # after done, cal_en low: output at code 32 with the bench's 5 uA source, and without it
    midscale_mv: float
    own_offset_mv: float
    # output change of each DAC bit, LSB first, as each bit alone is set from code 0
    bit_mv: list
    # during the search, at the strobes: code 32 settled, and the first strobe after cal_en rose
    search_level_mv: float
    first_level_mv: float
    # unsettled share of a code step at the strobes 0.5, 1.5, ... us after it
    unsettled: list
    # differential output at which cmp flips
    trip_mv: float
    # rms output noise at a strobe, from .noise
    noise_mv: float = 0.0
    source_ua: float = SOURCE_OFFSET_UA
    # code steps during the search over the same steps after done; the DAC's gate-line bypass
    # is closed while cal_en is high, so its units then run a few tenths of a percent higher
    search_gain: float = 1.0

    def transimpedance_kohm(self):
        """Zt = 2Rf at DC, from the output that the 5 uA source makes at code 32."""
        return (self.midscale_mv - self.own_offset_mv) / self.source_ua

    def bit_current_ua(self):
        """Differential DAC current of each bit, LSB first."""
        zt = self.transimpedance_kohm()
        return [step / zt for step in self.bit_mv]

    def output_mv(self, code):
        """Settled output after done: V(c) = V(32) + Zt * sum over bits of (b(c) - b(32)) * Ibit.

        Zt * Ibit is each bit's output step, so the sum runs over bit_mv directly.
        """
        return self.midscale_mv + sum((bit_of(code, k) - bit_of(MIDSCALE, k)) * step for k, step in enumerate(self.bit_mv))

    def search_shift_mv(self):
        """How far below V(c) the output sits while cal_en is high: half a step by design."""
        return self.midscale_mv - self.search_level_mv

    def strobe_level_mv(self, codes):
        """Output at strobe i of a search whose code before strobe i was codes[i].

        codes[0] is mid-scale, set when cal_en rose. The first strobe is what the step bench saw
        there. Later strobes sit at the settled search level of their code, less the part of
        every earlier code step that has not settled yet, with every code step scaled by the
        search gain g:
            v_i = S + g (V(c_i) - V(32)) - g sum over j <= i of (V(c_j) - V(c_j-1)) u(i - j)
        where S is the search level at code 32.
        """
        i = len(codes) - 1
        if i == 0:
            return self.first_level_mv
        change = self.output_mv(codes[i]) - self.output_mv(MIDSCALE)
        for j in range(1, i + 1):
            age = i - j
            if age < len(self.unsettled):
                change -= (self.output_mv(codes[j]) - self.output_mv(codes[j - 1])) * self.unsettled[age]
        return self.search_level_mv + self.search_gain * change


def bit_of(code, k):
    return (code >> k) & 1


@dataclass
class Search:
    code: int
    residual_mv: float
    codes: list
    levels_mv: list
    decisions: list


def calibrate(channel, rng=None):
    """The successive approximation of orit_cal on the modelled channel.

    A strobe decides high when the output is above the trip point, and the next edge then
    clears the trial bit. rng adds the channel's output noise to each strobe; without it the
    search is noiseless, as the transistors are in a transient.
    """
    code = MIDSCALE
    trial = MIDSCALE
    codes = [code]
    levels, decisions = [], []
    while trial:
        level = channel.strobe_level_mv(codes)
        if rng is not None and channel.noise_mv > 0:
            level += rng.normal(0.0, channel.noise_mv)
        high = level > channel.trip_mv
        levels.append(level)
        decisions.append(high)
        code = ((code & ~trial) if high else code) | (trial >> 1)
        trial >>= 1
        if trial:
            codes.append(code)
    return Search(code, channel.output_mv(code), codes, levels, decisions)


def ideal(zt_kohm=10.0, offset_mv=0.0, trip_mv=0.0, unsettled=(0.0,), step_ua=0.5, source_ua=SOURCE_OFFSET_UA):
    """A channel with no mismatch: binary bits of step_ua a code, centred half a step low."""
    bits = [zt_kohm * step_ua * (1 << k) for k in range(BITS)]
    midscale = offset_mv + zt_kohm * source_ua
    search = midscale - zt_kohm * step_ua / 2
    return Channel(
        midscale_mv=midscale,
        own_offset_mv=offset_mv,
        bit_mv=bits,
        search_level_mv=search,
        first_level_mv=search,
        unsettled=list(unsettled),
        trip_mv=trip_mv,
        source_ua=source_ua,
    )


def residuals(channels, seed):
    """Modelled residual of each channel, with output noise drawn from one seeded generator."""
    rng = np.random.default_rng(seed)
    return np.array([calibrate(channel, rng).residual_mv for channel in channels])

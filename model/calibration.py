"""Calibration model of dactrimopamp: offset, trim DAC, comparator and search.

Offsets are input referred, in mV, with the sign of the DC bench: the offset
is the voltage that in_n needs above in_p to hold out at mid-supply, so a
positive offset drives out up when both inputs sit at mid-supply.
"""

from dataclasses import dataclass

BITS = 7
MID_CODE = 1 << (BITS - 1)


def bit(code, k):
    return (code >> k) & 1


@dataclass(frozen=True)
class Part:
    """One amplifier at one corner and mismatch sample."""

    untrimmed_mv: float      # V0, offset in run at code 64
    weights_mv: tuple        # w[k], offset that bit k takes away, k = 0 to 6
    half_shift_mv: float     # h, offset added by the half-unit cell in cal
    gain: float              # A, DC gain from the inputs to out in cal
    level_mv: float          # Vth - mid of level_down's first inverter
    noise_mv: float = 0.0    # sigma of one decision, input referred

    def __post_init__(self):
        if len(self.weights_mv) != BITS:
            raise ValueError(f"{len(self.weights_mv)} bit weights, not {BITS}")
        if not self.gain > 0:
            raise ValueError(f"comparator gain {self.gain} is not positive")

    # V(c) = V0 - sum_k (b_k(c) - b_k(64)) w_k
    def run_offset_mv(self, code):
        trimmed = sum((bit(code, k) - bit(MID_CODE, k)) * self.weights_mv[k] for k in range(BITS))
        return self.untrimmed_mv - trimmed

    # Vcal(c) = V(c) + h
    def cal_offset_mv(self, code):
        return self.run_offset_mv(code) + self.half_shift_mv

    # out - mid = A Vcal, against level_down's Vth - mid
    def threshold_mv(self):
        return self.level_mv / self.gain

    def decide(self, code, noise_mv=0.0):
        """cmp after one decision: high keeps the trial bit."""
        return self.gain * (self.cal_offset_mv(code) + noise_mv) > self.level_mv

    def search(self, random=None):
        """Trim code of the successive approximation, bit 6 first.

        With random (a random.Random) every decision gets its own draw of
        the decision noise; without it the search is noiseless.
        """
        code = 0
        for k in range(BITS - 1, -1, -1):
            trial = code | (1 << k)
            noise = random.gauss(0.0, self.noise_mv) if random and self.noise_mv > 0 else 0.0
            if self.decide(trial, noise):
                code = trial
        return code

    def residual_mv(self, code):
        return self.run_offset_mv(code)

    def largest_step_mv(self):
        """Largest offset change between adjacent codes, over every carry."""
        return max(abs(self.run_offset_mv(code + 1) - self.run_offset_mv(code))
                   for code in ((1 << k) - 1 for k in range(BITS)))

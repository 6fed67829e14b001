"""Tester waveforms for the serial register: reset, frames and the load strobe."""

from dataclasses import dataclass, field

BITS = 7


@dataclass
class Tester:
    vddd: float
    period: float = 100e-9
    edge: float = 1e-9
    points: dict = field(default_factory=lambda: {"sclk": [], "sdi": [], "load": [], "rstn": []})
    time: float = 0.0

    def _set(self, pin, at, level):
        wave = self.points[pin]
        previous = wave[-1][1] if wave else 0.0
        if wave and at < wave[-1][0]:
            raise ValueError(f"{pin} goes back in time at {at:g} s")
        if previous != level:
            wave.append((at, previous))
            wave.append((at + self.edge, level))

    def reset(self, start, length):
        """RSTN idles high, then pulses low: the register resets on the falling edge."""
        if self.points["rstn"]:
            raise ValueError("reset is given once, first")
        self.points["rstn"].append((0.0, self.vddd))
        self._set("rstn", start, 0.0)
        self._set("rstn", start + length, self.vddd)
        self.time = max(self.time, start + length)

    def frame(self, start, mode, code, extra_cycles=4):
        """Shift mode[1:0] and trim[4:0] MSB first, strobe LOAD, then clock on."""
        if not 0 <= code < 32 or not 0 <= mode < 4:
            raise ValueError(f"mode {mode} or code {code} out of range")
        if start < self.time:
            raise ValueError(f"frame at {start:g} s overlaps the previous one")
        word = (mode << 5) | code
        bits = [(word >> (BITS - 1 - index)) & 1 for index in range(BITS)]
        # data and LOAD move a quarter period after SCLK falls, so no two
        # tester pins switch together
        settle = self.period / 4
        at = start
        for bit in bits:
            self._set("sdi", at + settle, self.vddd * bit)
            self._clock(at)
            at += self.period
        self._set("load", at + settle, self.vddd)
        self._clock(at)
        at += self.period
        self._set("load", at + settle, 0.0)
        for _ in range(extra_cycles):
            self._clock(at)
            at += self.period
        self.time = at
        return at

    def _clock(self, at):
        self._set("sclk", at + self.period / 2, self.vddd)
        self._set("sclk", at + self.period, 0.0)

    def pwl(self, pin):
        wave = self.points[pin] or [(0.0, 0.0)]
        if wave[0][0] > 0:
            wave = [(0.0, wave[0][1])] + wave
        return "pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in wave) + ")"

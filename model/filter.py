import math


class Filter:
    """State as the total charge q = Cp*vout + Cz*vz and the difference d = vout - vz."""

    def __init__(self, params, vout=None, vz=None):
        self.params = params
        vout = params.preset_v if vout is None else vout
        vz = vout if vz is None else vz
        self.set(vout, vz)

    def set(self, vout, vz):
        self.q = self.params.cp_f * vout + self.params.cz_f * vz
        self.d = vout - vz

    @property
    def total_f(self):
        return self.params.cp_f + self.params.cz_f

    @property
    def vout(self):
        return (self.q + self.params.cz_f * self.d) / self.total_f

    @property
    def vz(self):
        return (self.q - self.params.cp_f * self.d) / self.total_f

    def advance(self, dt, current, preset=False):
        """Advance by dt with current flowing into vout, and the preset divider on or off."""
        if dt <= 0:
            return
        p = self.params
        if preset:
            # The preset switches tie vout and vz to the divider tap, so both sit on one node of Cz + Cp
            # behind the Thevenin resistance.
            final = self.total_f * (p.preset_v + current * p.preset_ohm)
            self.q = final + (self.q - final) * math.exp(-dt / (p.preset_ohm * self.total_f))
            self.d = 0.0
            return
        tau = p.rz_ohm * p.cp_f * p.cz_f / self.total_f
        d_final = current * p.rz_ohm * p.cz_f / self.total_f
        self.q += current * dt
        self.d = d_final + (self.d - d_final) * math.exp(-dt / tau)

    def mean_vout(self, dt, current, preset=False):
        """Mean of vout over the next dt under the same current, with the state left as it is."""
        if dt <= 0:
            return self.vout
        p = self.params
        if preset:
            tau = p.preset_ohm * self.total_f
            final = self.total_f * (p.preset_v + current * p.preset_ohm)
            q = final + (self.q - final) * tau / dt * (1 - math.exp(-dt / tau))
            return q / self.total_f
        tau = p.rz_ohm * p.cp_f * p.cz_f / self.total_f
        d_final = current * p.rz_ohm * p.cz_f / self.total_f
        q = self.q + current * dt / 2
        d = d_final + (self.d - d_final) * tau / dt * (1 - math.exp(-dt / tau))
        return (q + p.cz_f * d) / self.total_f

# ------------------------------------------------------------------------------
# levels.py  settled pad levels, replica nodes and DAC from a model set
# ------------------------------------------------------------------------------

import numpy as np

from .modelset import at_temp

SLICE_GROUPS = {"main_m": 32, "main_l": 16, "post_m": 10, "post_l": 5}
LSB_UA = 80.0


class LevelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Slice counts and branch codes
# ------------------------------------------------------------------------------

def slice_split(count, post_count):
    """Enabled slices per group: the count 2:1 between planes, the post share
    taken out of each plane in the same ratio, each group held to its size."""
    plane_m = round(2 * count / 3)
    plane_l = count - plane_m
    post_m = round(2 * post_count / 3)
    post_l = post_count - post_m
    wanted = {"main_m": plane_m - post_m, "main_l": plane_l - post_l,
              "post_m": post_m, "post_l": post_l}
    return {group: min(max(value, 0), SLICE_GROUPS[group]) for group, value in wanted.items()}


def branch_codes(level_codes):
    """Branch codes B0, B1, B2 from level codes C0..C3 (level 3 carries none)."""
    c0, c1, c2 = level_codes[0], level_codes[1], level_codes[2]
    return [c0 - c1, c1 - c2, c2]


def post_branch_codes(post_level_codes):
    """Post branches sink only: a branch that would push is held at zero."""
    return [max(0, code) for code in branch_codes(post_level_codes)]


# ------------------------------------------------------------------------------
# Device laws
# ------------------------------------------------------------------------------

def bisect(balance, low, high, steps=50):
    """Where a current balance that falls with the node voltage crosses zero
    in [low, high]; the end itself when it does not cross there."""
    if balance(low) <= 0:
        return low
    if balance(high) >= 0:
        return high
    for _ in range(steps):
        middle = (low + high) / 2
        if balance(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


class Laws:
    """Unit slice, termination and current-stage laws at one temperature."""

    def __init__(self, model_set, temp_c):
        self.vdd = float(model_set["corner"]["vdd"])
        temps = model_set["temps_c"]
        self.r_pu = at_temp(model_set["slice"]["r_pu_ohm"], temp_c, temps)
        self.r_pd = at_temp(model_set["slice"]["r_pd_ohm"], temp_c, temps)
        self.slope_pu = at_temp(model_set["slice"]["slope_pu_per_v"], temp_c, temps)
        self.slope_pd = at_temp(model_set["slice"]["slope_pd_per_v"], temp_c, temps)
        self.r_term_unit = at_temp(model_set["term"]["r_unit_ohm"], temp_c, temps)
        self.r_dc = float(model_set["channel"]["r_dc_ohm"])
        current = model_set["current"]
        self.codes = np.asarray(current["codes"], dtype=float)
        self.sink_ma = at_temp(current["sink_ma"], temp_c, temps)
        self.push_ma = at_temp(current["push_ma"], temp_c, temps)
        self.sink_v = float(current["sink_v"])
        self.push_v = float(current["push_v"])
        self.v_early = float(current["v_early_v"])
        self.v_knee = float(current["v_knee_v"])
        self.branch_map = [list(row) for row in current["branch_map"]]
        if min(self.r_pu, self.r_pd, self.r_term_unit) <= 0 or self.v_early <= 0 or self.v_knee <= 0:
            raise LevelError("model set holds a resistance or voltage that is not positive")

    def unit_pu(self, pad):
        return self.r_pu * (1 + self.slope_pu * (pad - self.vdd / 2))

    def unit_pd(self, pad):
        return self.r_pd * (1 + self.slope_pd * (pad - self.vdd / 2))

    def _table(self, table, code):
        magnitude = abs(code)
        if magnitude == 0:
            return 0.0
        points = np.concatenate(([0.0], self.codes))
        values = np.concatenate(([0.0], table))
        if magnitude > points[-1]:
            return float(values[-1] * magnitude / points[-1])
        return float(np.interp(magnitude, points, values))

    def branch_current(self, code, pad):
        """Current into the pad, amperes: positive code pushes, negative sinks.

        The current follows the characterized code table at its own pad
        voltage, a finite output resistance (Early voltage), and falls to zero
        below a knee of headroom."""
        if code == 0:
            return 0.0
        if code < 0:
            headroom = pad
            at_char = self._table(self.sink_ma, code) * 1e-3
            scale = 1 + (pad - self.sink_v) / self.v_early
            sign = -1.0
        else:
            headroom = self.vdd - pad
            at_char = self._table(self.push_ma, code) * 1e-3
            scale = 1 + ((self.vdd - pad) - (self.vdd - self.push_v)) / self.v_early
            sign = 1.0
        knee = min(1.0, max(headroom, 0.0) / self.v_knee)
        return sign * at_char * max(scale, 0.0) * knee


# ------------------------------------------------------------------------------
# Pad solution
# ------------------------------------------------------------------------------

class Driver:
    """Static codes of one lane's transmitter and termination."""

    def __init__(self, count_pu, count_pd, post_count, tapen, cm_b, cm_pb, cm_en, term_count=None):
        self.count_pu = int(count_pu)
        self.count_pd = int(count_pd)
        self.post_count = int(post_count)
        self.tapen = int(tapen)
        self.cm_b = [int(code) for code in cm_b]
        self.cm_pb = [max(0, int(code)) for code in cm_pb]
        self.cm_en = int(cm_en)
        self.term_count = self.count_pu if term_count is None else int(term_count)
        self.split_pu = slice_split(self.count_pu, self.post_count)
        self.split_pd = slice_split(self.count_pd, self.post_count)

    def bits(self, symbol, post_symbol):
        """Data of each slice group: main groups carry the symbol, post groups
        the post bus symbol (the main symbol itself with TAPEN low)."""
        bus = post_symbol if self.tapen else symbol
        return {"main_m": symbol >> 1, "main_l": symbol & 1,
                "post_m": bus >> 1, "post_l": bus & 1}

    def currents(self, laws, symbol, post_symbol, pad, main=True, post=True, factor=1.0):
        total = 0.0
        if not self.cm_en:
            return 0.0
        if main:
            for on, code in zip(laws.branch_map[symbol], self.cm_b):
                if on:
                    total += laws.branch_current(code, pad)
        if post and self.tapen:
            for on, code in zip(laws.branch_map[post_symbol], self.cm_pb):
                if on:
                    total += laws.branch_current(-code, pad)
        return factor * total


def _pad_current(laws, driver, symbol, post_symbol, pad, sst, main, post, factor):
    """Current into the pad node from everything but the pad capacitance."""
    current = 0.0
    if sst:
        for group, bit in driver.bits(symbol, post_symbol).items():
            if bit:
                current += driver.split_pu[group] * (laws.vdd - pad) / laws.unit_pu(pad)
            else:
                current -= driver.split_pd[group] * pad / laws.unit_pd(pad)
    else:
        # SST held at symbol 3 on every group
        for group in SLICE_GROUPS:
            current += driver.split_pu[group] * (laws.vdd - pad) / laws.unit_pu(pad)
    if driver.term_count > 0:
        current += (laws.vdd - pad) / (laws.r_term_unit / driver.term_count + laws.r_dc)
    current += driver.currents(laws, symbol, post_symbol, pad, main, post, factor)

    # 1 Gohm to VSS so that a pad with every path off settles at 0
    return current - pad * 1e-9


def tx_level(laws, driver, symbol, post_symbol, sst=True, main=True, post=True, factor=1.0):
    """Settled TX pad voltage by bisection of the pad's current balance."""
    return bisect(lambda pad: _pad_current(laws, driver, symbol, post_symbol, pad, sst, main, post, factor),
                  -0.2, laws.vdd + 0.2)


def far_level(laws, driver, tx):
    """Far pad on the POD termination: the channel's DC resistance in series."""
    if driver.term_count <= 0:
        return tx
    r_term = laws.r_term_unit / driver.term_count
    return laws.vdd - (laws.vdd - tx) * r_term / (r_term + laws.r_dc)


def held_post_symbol(driver, symbol):
    """Post bus symbol while a symbol is held: NOT of the same symbol with
    TAPEN high, the symbol itself with TAPEN low."""
    return 3 - symbol if driver.tapen else symbol


# ------------------------------------------------------------------------------
# Superposition tables for traffic
# ------------------------------------------------------------------------------

def far_tables(laws, driver, factor=1.0):
    """Far-pad level split into what the pulse shapes of each group carry.

    base:   every group at rest (symbol 3 on the main and post buses)
    cm_main[s], cm_post[p]:  shift of each current stage alone
    sst[s][p]:  the rest, so that base + sst + cm_main + cm_post is the exact
                settled level of any main symbol s and post bus symbol p.
    """
    def far(symbol, post_symbol, sst, main, post):
        tx = tx_level(laws, driver, symbol, post_symbol, sst, main, post, factor)
        return far_level(laws, driver, tx)

    base = far(3, 3, False, False, False)
    cm_main = [far(s, 3, False, True, False) - base for s in range(4)]
    cm_post = [far(3, p, False, False, True) - base for p in range(4)]
    sst = [[far(s, p, True, True, True) - base - cm_main[s] - cm_post[p] for p in range(4)]
           for s in range(4)]
    return base, np.array(sst), np.array(cm_main), np.array(cm_post)


# ------------------------------------------------------------------------------
# Replica and DAC
# ------------------------------------------------------------------------------

def zq_node(model_set, laws, count_pu, count_pd, select, rzq_open=False):
    """ZQ replica node: 1 is the pull-up copy against RZQ to VSS, 2 the node
    where a pull-up copy meets the pull-down legs."""
    scale = float(model_set["replica"]["scale"])
    rzq = float(model_set["replica"]["rzq_ohm"])
    low, high = 0.0, laws.vdd

    def balance(node):
        up = count_pu * (laws.vdd - node) / (scale * laws.unit_pu(node))
        if select == 1:
            down = 0.0 if rzq_open else node / rzq
        elif select == 2:
            down = count_pd * node / (scale * laws.unit_pd(node))
        else:
            raise LevelError(f"ZQ node select {select} is not 1 or 2")
        return up - down

    return bisect(balance, low, high)


def dac_volts(model_set, code):
    code = int(code)
    if not 0 <= code <= 255:
        raise LevelError(f"DAC code {code} is outside 0..255")
    return float(np.interp(code, model_set["dac"]["codes"], model_set["dac"]["v"]))

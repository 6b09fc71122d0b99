# ------------------------------------------------------------------------------
# harness.py  cocotb loop between dq_byte_ctrl and lane plants
# ------------------------------------------------------------------------------

import cocotb
from cocotb.triggers import RisingEdge

STATIC_BITS = 195
FIELDS = (
    ("count_pu", 0, 6), ("count_pd", 6, 6), ("post_count", 12, 4), ("tapen", 16, 1),
    ("cm_b", 17, 21), ("cm_pb", 38, 21), ("cm_en", 59, 1), ("vref", 60, 96),
    ("phase", 156, 28), ("cal_dac", 184, 8), ("cal_sel", 192, 2), ("cal_swap", 194, 1),
)
CAL_PORTS = ("count_pu", "count_pd", "post_count", "tapen", "cm_b", "cm_pb", "cm_en",
             "cal_dac", "cal_sel", "cal_swap")

STEPS = ("wait_start", "zq_pu", "zq_pd", "levels", "post", "offsets", "symbol_offset",
         "phase_middle", "vref", "phase_all", "check", "traffic", "refresh", "idle",
         "exit_settle", "exit_check")
QUIET_STEPS = (0, 1, 2, 3, 4, 13, 14)     # no step reads the receive word here
REFRESH, REFRESH_PHASE = 12, 4

# Register map
CTRL, STATUS, LANE_ENABLE, SWING = 0x000, 0x004, 0x008, 0x00C
ZQ_TARGET, ZQ_PD_OFFSET, POST_COUNT, CAL_SETTLE = 0x010, 0x014, 0x018, 0x01C
RX_SETTLE, CHECK_WORDS, SYMBOL_FIRST, SYMBOL_COUNT = 0x020, 0x024, 0x028, 0x02C
VREF_SPAN, EXIT_SETTLE, TIMEOUT, BAD_ADDRESS, PHASE_SPAN = 0x030, 0x034, 0x038, 0x03C, 0x040
LANE_BASE, LANE_STRIDE = 0x400, 0x80
L_COUNT_PU, L_COUNT_PD, L_LEVEL, L_POST = 0x00, 0x04, 0x08, 0x14
L_VREF, L_PHASE, L_OFFSET, L_ERRORS, L_STATUS = 0x20, 0x50, 0x60, 0x64, 0x68


def lane_address(lane, offset):
    return LANE_BASE + LANE_STRIDE * lane + offset


def signed32(value):
    return value - (1 << 32) if value & (1 << 31) else value


# ------------------------------------------------------------------------------
# Port decoding
# ------------------------------------------------------------------------------

def sign_magnitude(code):
    magnitude = code & 0x3F
    return magnitude if code & 0x40 else -magnitude


def decode_static(value):
    """Plant ports of one lane from its packed static outputs."""
    if not 0 <= value < (1 << STATIC_BITS):
        raise ValueError(f"packed lane value {value!r} is outside {STATIC_BITS} bits")
    fields = {name: (value >> first) & ((1 << width) - 1) for name, first, width in FIELDS}
    ports = {name: fields[name] for name in ("count_pu", "count_pd", "post_count", "tapen",
                                               "cm_en", "cal_dac", "cal_sel", "cal_swap")}
    ports["cm_b"] = [sign_magnitude((fields["cm_b"] >> (7 * k)) & 0x7F) for k in range(3)]
    ports["cm_pb"] = [(fields["cm_pb"] >> (7 * k)) & 0x3F for k in range(3)]
    ports["vref"] = [(fields["vref"] >> (8 * s)) & 0xFF for s in range(12)]
    ports["phase"] = [(fields["phase"] >> (7 * p)) & 0x7F for p in range(4)]
    return ports


def level_codes(cm_b):
    """Level codes C0..C2 back from the branch codes B0..B2."""
    if len(cm_b) != 3:
        raise ValueError(f"three branch codes needed, got {cm_b!r}")
    c2 = cm_b[2]
    c1 = cm_b[1] + c2
    return [cm_b[0] + c1, c1, c2]


def word_symbols(word):
    """Sixteen level indices of one lane's sent word, oldest first."""
    plane_m = word & 0xFFFF
    plane_l = (word >> 16) & 0xFFFF
    return [2 * ((plane_m >> j) & 1) + ((plane_l >> j) & 1) for j in range(16)]


def pack_bits(bits):
    value = 0
    for index, bit in enumerate(bits):
        if bit not in (0, 1):
            raise ValueError(f"decision {index} is {bit!r}, not 0 or 1")
        value |= bit << index
    return value


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

class CalComparator:
    """One lane's cal comparator, clocked on each rising edge of cal_clk.

    A decision is drawn from the plant for a new setting of the cal path,
    and again at the next edge when the reference was still moving at the
    last one; otherwise the comparator holds it, as its latch does."""

    def __init__(self):
        self.decision = 0
        self._setting = None
        self._moving = False

    def clock(self, plant, setting):
        if setting != self._setting or self._moving:
            self.decision = plant.cal_decision()
            self._setting = setting
            self._moving = plant.cal_settling()
        return self.decision


class Bench:
    """Closes the loops of dq_byte_ctrl around one Plant per populated lane.

    The receive path of a plant is skipped on words where no step of the
    controller reads it (reset, ZQ, levels, idle, the cal part of a refresh
    window), because it dominates the run time; those words still enter the
    plant's symbol history and move its time by a word. The cal comparator
    decides on each rising edge of cal_clk, as the chip's does, and at the
    plant's time of that edge, so a reference that is still settling is seen
    as it stands.
    """

    def __init__(self, tb, plants):
        self.tb = tb
        self.dut = tb.dut
        self.plants = dict(plants)
        self.words = 0
        self.trace = []
        self.trace_lane = min(self.plants) if self.plants else 0
        self.schedule = None
        self._static = None
        self._ports = {lane: None for lane in self.plants}
        self._held = {lane: "unset" for lane in self.plants}
        self._comparators = {lane: CalComparator() for lane in self.plants}
        self._last_codes = None
        self._task = None
        self._written = None

        # Looked up once: a lookup through the hierarchy costs more than the
        # read itself, and the step is read twice a word
        self._step_signal = self.dut.sequencer.step

    # --------------------------------------------------------------------------
    # Clock and reset
    # --------------------------------------------------------------------------

    async def tick(self, count=1):
        for _ in range(count):
            await RisingEdge(self.tb.bench_tick)

    async def reset(self, cycles=8):
        tb = self.tb
        tb.rst_n.value = 0
        tb.psel.value = 0
        tb.penable.value = 0
        tb.pwrite.value = 0
        tb.paddr.value = 0
        tb.pwdata.value = 0
        tb.refresh_window.value = 0
        tb.idle_req.value = 0
        tb.rx_therm.value = 0
        tb.cal_cmp.value = 0
        self._written = None
        await self.tick(cycles)
        tb.rst_n.value = 1
        await self.tick(4)

    def start_loop(self):
        self._task = cocotb.start_soon(self._loop())

    # --------------------------------------------------------------------------
    # APB
    # --------------------------------------------------------------------------

    async def write(self, address, value):
        tb = self.tb
        tb.psel.value = 1
        tb.pwrite.value = 1
        tb.paddr.value = address
        tb.pwdata.value = value & 0xFFFFFFFF
        tb.penable.value = 0
        await self.tick()
        tb.penable.value = 1
        await self.tick()
        tb.psel.value = 0
        tb.penable.value = 0
        tb.pwrite.value = 0

    async def read(self, address):
        tb = self.tb
        tb.psel.value = 1
        tb.pwrite.value = 0
        tb.paddr.value = address
        tb.penable.value = 0
        await self.tick()
        tb.penable.value = 1
        await self.tick()
        value = int(tb.prdata.value)
        tb.psel.value = 0
        tb.penable.value = 0
        return value

    async def lane_codes(self, lane):
        """Codes of one lane read back through the register block."""
        read = self.read
        codes = {
            "count_pu": await read(lane_address(lane, L_COUNT_PU)),
            "count_pd": await read(lane_address(lane, L_COUNT_PD)),
            "post_count": await read(POST_COUNT),
        }
        codes["term_count"] = codes["count_pu"]
        codes["tapen"] = 1
        codes["cm_c"] = [signed32(await read(lane_address(lane, L_LEVEL + 4 * k))) for k in range(3)] + [0]
        codes["cm_p"] = [await read(lane_address(lane, L_POST + 4 * k)) for k in range(3)] + [0]
        codes["vref"] = [await read(lane_address(lane, L_VREF + 4 * s)) for s in range(12)]
        codes["phase"] = [await read(lane_address(lane, L_PHASE + 4 * p)) for p in range(4)]
        codes["symbol_offset"] = await read(lane_address(lane, L_OFFSET))
        return codes

    # --------------------------------------------------------------------------
    # Status
    # --------------------------------------------------------------------------

    def step(self):
        return int(self._step_signal.value)

    def flags(self):
        return int(self.tb.train_done.value), int(self.tb.cal_fail.value)

    async def wait_for(self, condition, limit_words):
        for _ in range(limit_words):
            if condition():
                return True
            await self.tick()
        return condition()

    # --------------------------------------------------------------------------
    # Loop, once a word
    # --------------------------------------------------------------------------

    async def _loop(self):
        tb = self.tb
        tick = tb.bench_tick
        sub_step = self.dut.sequencer.sub_step
        lanes_static, sent_words = tb.lanes_static, tb.sent_words
        while True:
            await RisingEdge(tick)
            self.words += 1
            if self.schedule is not None:
                self.schedule(self)
            step = self.step()
            receive = step not in QUIET_STEPS and not (
                step == REFRESH and int(sub_step.value) != REFRESH_PHASE)

            static = int(lanes_static.value)
            sent = int(sent_words.value)
            cal_clock = int(tb.cal_clk.value)
            rx_value = 0
            cmp_value = 0
            for lane, plant in self.plants.items():
                packed = (static >> (STATIC_BITS * lane)) & ((1 << STATIC_BITS) - 1)
                if packed != self._ports[lane]:
                    ports = decode_static(packed)
                    plant.apply(ports)
                    self._ports[lane] = packed
                    if lane == self.trace_lane:
                        self._record(step, ports)

                symbols = word_symbols(sent >> (32 * lane))
                held = symbols[0] if all(s == symbols[0] for s in symbols) else None
                if held != self._held[lane]:
                    plant.hold(held)
                    self._held[lane] = held

                # cal_clk toggles on every word edge, so it is high on the
                # words whose edge raised it
                comparator = self._comparators[lane]
                if (cal_clock >> lane) & 1:
                    comparator.clock(plant, (packed, held, round(plant.temperature_c, 2), plant.rzq_open,
                                             plant.cal_offset_mv, round(plant.bias_factor(), 3)))
                cmp_value |= comparator.decision << lane

                # A plant of the transmit part alone sends no decisions, so
                # its run must stop before the first step that reads them.
                if receive and plant.receive:
                    rx_value |= pack_bits(plant.rx_therm(symbols)) << (48 * lane)
                else:
                    plant.skip_word(symbols)

            # A write that leaves both inputs as they are is skipped
            if (rx_value, cmp_value) != self._written:
                tb.rx_therm.value = rx_value
                tb.cal_cmp.value = cmp_value
                self._written = (rx_value, cmp_value)

    def _record(self, step, ports):
        codes = {
            "count_pu": ports["count_pu"], "count_pd": ports["count_pd"],
            "cm_c": level_codes(ports["cm_b"]), "vref": ports["vref"], "phase": ports["phase"],
        }
        if codes == self._last_codes:
            return
        self._last_codes = codes
        self.trace.append({"word": self.words, "step": STEPS[step], **codes})

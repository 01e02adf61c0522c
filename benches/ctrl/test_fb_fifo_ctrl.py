# Self-checking cocotb bench of fb_fifo_ctrl around the functional macro model
import functools
import os
import random
from collections import deque

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import LogicArray

from sram_model import WIDTH, SramModel

PERIOD_NS = 20
DEPTH = 16
POINTER_MODULUS = 2 * DEPTH
SEED = 20261223
RANDOM_TRANSACTIONS = 20000

OUTPUTS = ("wr_ready", "rd_ready", "rd_valid", "rd_data", "full", "empty",
           "mem_ce", "mem_we", "mem_addr", "mem_d")
RESET_VALUES = {"wr_ready": 1, "rd_ready": 0, "rd_valid": 0, "rd_data": 0, "full": 0, "empty": 1,
                "mem_ce": 0, "mem_we": 0, "mem_addr": 0, "mem_d": 0}


class Reference:
    """Queue of depth 16 with the controller's handshake, advanced once a clock edge."""

    def __init__(self):
        self.transactions = 0
        self.refused_writes = 0
        self.refused_reads = 0
        self.simultaneous = 0
        self.reset()

    def reset(self):
        self.queue = deque()
        self.write_pointer = 0
        self.read_pointer = 0
        self.access = None
        # words popped at the last three edges; the oldest is due on rd_valid now
        self.returning = deque([None, None, None])

    @property
    def full(self):
        return len(self.queue) == DEPTH

    @property
    def empty(self):
        return not self.queue

    def ready(self, write_request):
        write_ready = not self.full
        read_ready = not self.empty and not (write_request and write_ready)
        return write_ready, read_ready

    def edge(self, write_request, data, read_request):
        write_ready, read_ready = self.ready(write_request)
        write = write_request and write_ready
        read = read_request and read_ready
        self.refused_writes += write_request and not write
        self.refused_reads += read_request and not read
        self.simultaneous += write_request and read_request
        word = None
        if write:
            self.queue.append(data)
            self.access = ("write", self.write_pointer % DEPTH, data)
            self.write_pointer = (self.write_pointer + 1) % POINTER_MODULUS
        elif read:
            word = self.queue.popleft()
            self.access = ("read", self.read_pointer % DEPTH, None)
            self.read_pointer = (self.read_pointer + 1) % POINTER_MODULUS
        else:
            self.access = None
        self.transactions += write + read
        self.returning.popleft()
        self.returning.append(word)


class Bench:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.errors = []
        self.reference = Reference()
        self.model = SramModel(dut, self.errors)

    def flag(self, text):
        self.errors.append(f"{get_sim_time('ns'):.0f} ns: {text}")

    def check(self):
        assert not self.errors, "; ".join(self.errors[:5])

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.wr_req.value = 0
        dut.rd_req.value = 0
        dut.wr_data.value = 0
        await Timer(1, unit="ns")
        self.model.start()
        cocotb.start_soon(self.watch())
        Clock(dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
        for _ in range(2):
            await FallingEdge(dut.clk)
        dut.rst_n.value = 1

    def sample(self, name):
        return getattr(self.dut, name).value

    async def watch(self):
        """Compares the controller with the reference at every rising edge."""
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            self.compare()

    def compare(self):
        # values as they stand at the edge, before the flops take it
        reference = self.reference
        values = {name: self.sample(name) for name in OUTPUTS}
        reset = self.sample("rst_n")
        write_request = self.sample("wr_req")
        read_request = self.sample("rd_req")
        data = self.sample("wr_data")
        pointers = {"write": self.sample("wr_ptr"), "read": self.sample("rd_ptr")}

        for name, value in list(values.items()) + [("rst_n", reset), ("wr_req", write_request),
                                                    ("rd_req", read_request)]:
            if not value.is_resolvable:
                self.flag(f"{name} = {value}")
                return
        values = {name: int(value) for name, value in values.items()}

        if not int(reset):
            reference.reset()
            for name, expected in RESET_VALUES.items():
                if values[name] != expected:
                    self.flag(f"in reset {name} = {values[name]}, expected {expected}")
            return

        # flags and handshake
        write_request = bool(int(write_request))
        read_request = bool(int(read_request))
        write_ready, read_ready = reference.ready(write_request)
        expected = {"full": reference.full, "empty": reference.empty,
                    "wr_ready": write_ready, "rd_ready": read_ready}
        for name, value in expected.items():
            if values[name] != int(value):
                self.flag(f"{name} = {values[name]} with {len(reference.queue)} words "
                          f"(wr_req {int(write_request)}), expected {int(value)}")

        # pointers
        for side, pointer in pointers.items():
            expected_pointer = getattr(reference, f"{side}_pointer")
            if not pointer.is_resolvable or pointer.to_unsigned() != expected_pointer:
                self.flag(f"{side} pointer = {pointer}, expected {expected_pointer}")

        # macro access from the last edge
        access = reference.access
        if access is None:
            if values["mem_ce"] or values["mem_we"]:
                self.flag(f"mem_ce = {values['mem_ce']}, mem_we = {values['mem_we']} "
                          "with no accepted request")
        else:
            kind, address, word = access
            if values["mem_ce"] != 1 or values["mem_we"] != (kind == "write"):
                self.flag(f"{kind} at the last edge: mem_ce = {values['mem_ce']}, "
                          f"mem_we = {values['mem_we']}")
            if values["mem_addr"] != address:
                self.flag(f"{kind} at the last edge: mem_addr = {values['mem_addr']}, "
                          f"expected {address}")
            if kind == "write" and values["mem_d"] != word:
                self.flag(f"write at the last edge: mem_d = {values['mem_d']:#06x}, "
                          f"expected {word:#06x}")

        # read data, two cycles after its read
        due = reference.returning[0]
        if values["rd_valid"] != (due is not None):
            self.flag(f"rd_valid = {values['rd_valid']}, expected {int(due is not None)}")
        elif due is not None and values["rd_data"] != due:
            self.flag(f"rd_data = {values['rd_data']:#06x}, expected the oldest word {due:#06x}")

        # this edge
        if write_request:
            if not data.is_resolvable:
                self.flag(f"wr_data = {data} with wr_req high")
                return
            data = data.to_unsigned()
        reference.edge(write_request, data, read_request)

    async def cycle(self, write=False, data=None, read=False, reset=False):
        """Drives one cycle and returns the outputs after the edge that takes it."""
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.rst_n.value = int(not reset)
        dut.wr_req.value = int(write)
        dut.rd_req.value = int(read)
        # the column side leaves its data unknown when it has nothing to write
        dut.wr_data.value = LogicArray("X" * WIDTH) if data is None else data
        await RisingEdge(dut.clk)
        await ReadOnly()
        self.check()
        return {name: self.sample(name) for name in OUTPUTS}

    async def idle(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def finish(self):
        # three idle edges bring back the last read, a fourth checks it
        await self.idle(4)
        self.check()

    def record(self):
        counts = os.environ.get("CTRL_BENCH_COUNTS")
        if counts:
            with open(counts, "a") as file:
                file.write(f"{self.name} {self.reference.transactions}\n")


def bench_test(body):
    """A cocotb test that starts the bench and records its accepted requests, pass or fail."""
    @functools.wraps(body)
    async def test(dut):
        bench = Bench(dut, body.__name__)
        try:
            await bench.start()
            await body(bench)
        finally:
            bench.record()
    return cocotb.test()(test)


async def write_words(bench, words):
    for word in words:
        await bench.cycle(write=True, data=word)


async def read_words(bench, count):
    outputs = []
    for _ in range(count):
        outputs.append(await bench.cycle(read=True))
    return outputs


def new_words(generator, count):
    return [generator.getrandbits(WIDTH) for _ in range(count)]


async def random_traffic(bench, generator, done, cycles):
    """Random requests from a few traffic profiles until done(reference) holds."""
    profiles = [(0.9, 0.3), (0.3, 0.9), (0.5, 0.5), (1.0, 1.0), (0.1, 0.1), (0.7, 0.7)]
    for cycle in range(cycles):
        if done(bench.reference):
            return
        if cycle % 40 == 0:
            write_share, read_share = generator.choice(profiles)
        write = generator.random() < write_share
        read = generator.random() < read_share
        await bench.cycle(write=write, data=generator.getrandbits(WIDTH) if write else None,
                          read=read)
    raise AssertionError(f"the traffic did not reach its end in {cycles} cycles")


async def random_transactions(bench, generator, count):
    target = bench.reference.transactions + count
    await random_traffic(bench, generator, lambda reference: reference.transactions >= target,
                         8 * count)


async def drain(bench):
    for _ in range(4 * DEPTH):
        if bench.reference.empty:
            break
        await bench.cycle(read=True)
    assert bench.reference.empty, "the buffer did not drain"


@bench_test
async def simultaneous_when_empty(bench):
    generator = random.Random(SEED)

    outputs = await bench.cycle(write=True, data=0x5AA5, read=True)
    assert int(outputs["empty"]) == 0 and int(outputs["full"]) == 0
    assert bench.reference.refused_reads == 1 and len(bench.reference.queue) == 1

    await bench.cycle(write=True, data=generator.getrandbits(WIDTH), read=True)
    await bench.idle(1)
    assert bench.model.writes == 2 and bench.model.reads == 0
    await drain(bench)
    await bench.finish()
    assert bench.model.reads == 2


@bench_test
async def simultaneous_in_middle(bench):
    generator = random.Random(SEED)
    await write_words(bench, new_words(generator, DEPTH // 2))

    for word in new_words(generator, 3):
        await bench.cycle(write=True, data=word, read=True)
    await bench.idle(1)
    assert bench.model.writes == DEPTH // 2 + 3 and bench.model.reads == 0
    assert bench.reference.refused_reads == 3

    await drain(bench)
    await bench.finish()


@bench_test
async def simultaneous_when_full(bench):
    generator = random.Random(SEED)
    await write_words(bench, new_words(generator, DEPTH))

    # full: the write is refused and the read goes
    outputs = await bench.cycle(write=True, data=0xDEAD, read=True)
    assert int(outputs["full"]) == 0 and bench.reference.refused_writes == 1
    await bench.idle(1)
    assert bench.model.writes == DEPTH and bench.model.reads == 1

    # one word free: the write wins again
    await bench.cycle(write=True, data=0xBEEF, read=True)
    await bench.idle(1)
    assert bench.model.writes == DEPTH + 1 and bench.model.reads == 1
    assert bench.reference.full

    await drain(bench)
    await bench.finish()


@bench_test
async def writes_when_full(bench):
    generator = random.Random(SEED)
    await write_words(bench, new_words(generator, DEPTH))

    for word in new_words(generator, 5):
        outputs = await bench.cycle(write=True, data=word)
        assert int(outputs["full"]) == 1 and int(outputs["wr_ready"]) == 0
    await bench.idle(1)
    assert bench.model.writes == DEPTH and bench.reference.refused_writes == 5

    await drain(bench)
    await bench.finish()


@bench_test
async def reads_when_empty(bench):
    pulses = 0
    for outputs in await read_words(bench, 5):
        pulses += int(outputs["rd_valid"])
    assert bench.model.reads == 0

    await bench.cycle(write=True, data=0x1234)
    for outputs in await read_words(bench, 6):
        pulses += int(outputs["rd_valid"])
    await bench.finish()
    assert bench.model.reads == 1 and pulses == 1
    assert bench.reference.refused_reads == 10


@bench_test
async def fill_then_drain(bench):
    generator = random.Random(SEED)

    # three rounds take both pointers past their wrap at 32
    for _ in range(3):
        for index, word in enumerate(new_words(generator, DEPTH)):
            outputs = await bench.cycle(write=True, data=word)
            assert int(outputs["full"]) == (index == DEPTH - 1)
            assert int(outputs["empty"]) == 0
        for index, outputs in enumerate(await read_words(bench, DEPTH)):
            assert int(outputs["empty"]) == (index == DEPTH - 1)
            assert int(outputs["full"]) == 0
    await bench.finish()
    assert bench.model.writes == bench.model.reads == 3 * DEPTH


@bench_test
async def reset_in_traffic(bench):
    generator = random.Random(SEED)

    # reset with words stored and a read on its way back
    def loaded(reference):
        return (4 <= len(reference.queue) <= 12 and reference.access is not None
                and reference.access[0] == "read" and reference.transactions > 100)
    await random_traffic(bench, generator, loaded, 8000)
    for _ in range(3):
        outputs = await bench.cycle(write=True, data=generator.getrandbits(WIDTH), read=True,
                                    reset=True)
        assert int(outputs["empty"]) == 1 and int(outputs["rd_valid"]) == 0
    assert bench.reference.empty

    await random_transactions(bench, generator, 500)
    await drain(bench)
    await bench.finish()


@bench_test
async def random_requests(bench):
    generator = random.Random(SEED)

    await random_transactions(bench, generator, RANDOM_TRANSACTIONS)
    await drain(bench)
    await bench.finish()
    reference = bench.reference
    assert reference.refused_writes and reference.refused_reads and reference.simultaneous

# Functional model of the FLARE-BANK macro at its pins, for the controller's cocotb bench
import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge, Timer
from cocotb.types import LogicArray

WORDS = 16
WIDTH = 16
ACCESS_NS = 5


def unknown_word():
    return LogicArray("X" * WIDTH)


class SramModel:
    def __init__(self, dut, errors):
        self.dut = dut
        self.errors = errors
        self.cells = [None] * WORDS
        self.writes = 0
        self.reads = 0
        self.task = None

    def start(self):
        # Q is unknown until the first read, as the latches are after power-up
        self.dut.mem_q.value = unknown_word()
        self.task = cocotb.start_soon(self.run())

    def flag(self, text):
        self.errors.append(f"{get_sim_time('ns'):.0f} ns: macro: {text}")

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)

            # pins as they stand at the edge
            ce = dut.mem_ce.value
            we = dut.mem_we.value
            if not (ce.is_resolvable and we.is_resolvable):
                self.flag(f"CE={ce} WE={we} at a clock edge")
                continue
            if not int(ce):
                continue
            address = dut.mem_addr.value
            data = dut.mem_d.value
            if not address.is_resolvable or not data.is_resolvable:
                self.flag(f"A={address} D={data} with CE high")
                continue

            if int(we):
                self.cells[address.to_unsigned()] = data.to_unsigned()
                self.writes += 1
                continue

            # Q moves only at the access limit after the edge, so a controller that
            # takes it at this edge or at any time before 5 ns sees the old word.
            self.reads += 1
            word = self.cells[address.to_unsigned()]
            await Timer(ACCESS_NS, unit="ns")
            dut.mem_q.value = unknown_word() if word is None else LogicArray.from_unsigned(word, WIDTH)

"""cocotb run of dcc_loop for one seed of the clock bench: its comparators answer from measured tables.

The plan file (CLOCK_PLAN) holds the seed's trim tables with the inputs
shorted, the detector inputs at three codes of each dcc and, in the second
run, of iqtrim. On each rising edge of sclk the three decisions are made from
them and held, as the comparators' latches hold theirs. The result goes to
CLOCK_RESULT.
"""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from tunvik.clock_bench import curve_value, decision, quadratic

CLOCK_PS = 1280
JOB_CYCLES = 20000


class Comparators:
    def __init__(self, dut, plan):
        self.dut = dut
        self.plan = plan
        self.step = plan["trim_step_mv"]
        self.tables = plan["trim_tables"]
        dcc = plan["dcc_curve"]
        self.curves = {key: quadratic(dcc["codes"], dcc[key]) for key in ("i", "q")}
        if plan.get("iq_curve"):
            self.curves["iq"] = quadratic(plan["iq_curve"]["codes"], plan["iq_curve"]["iq"])
        self.decisions = 0

    def decide(self, key, trim, shorted, code):
        if shorted:
            return decision(self.tables[key], trim, True, 0.0, self.step)
        if key not in self.curves:
            # The I/Q curve is measured after the DCC lock, and no job reads qdet before then.
            return 0
        return decision(self.tables[key], trim, False, curve_value(self.curves[key], code), self.step)

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.sclk)
            self.decisions += 1
            dut.dcdet_i_dec.value = self.decide("i", int(dut.trim_i.value), int(dut.short_i.value),
                                                int(dut.dcc_i_code.value))
            dut.dcdet_q_dec.value = self.decide("q", int(dut.trim_q.value), int(dut.short_q.value),
                                                int(dut.dcc_q_code.value))
            dut.qdet_dec.value = self.decide("iq", int(dut.trim_iq.value), int(dut.short_iq.value),
                                             int(dut.iq_code.value))


async def job(dut, start):
    """Pulse a start input and wait for done, counting cycles."""
    getattr(dut, start).value = 1
    await FallingEdge(dut.clk)
    getattr(dut, start).value = 0
    for cycle in range(JOB_CYCLES):
        await FallingEdge(dut.clk)
        if int(dut.done.value):
            return cycle + 1
    raise AssertionError("%s did not finish in %d cycles" % (start, JOB_CYCLES))


@cocotb.test()
async def calibrate(dut):
    plan = json.loads(open(os.environ["CLOCK_PLAN"]).read())
    result = {"finished": False}
    cocotb.start_soon(Clock(dut.clk, CLOCK_PS, unit="ps").start())
    for name in ("rst", "start_trim", "start_lock", "start_iq", "dcdet_i_dec", "dcdet_q_dec", "qdet_dec"):
        getattr(dut, name).value = 0
    dut.settle_cycles.value = plan["settle_cycles"]
    dut.track_steps.value = plan["track_steps"]
    dut.rst.value = 1
    for _ in range(4):
        await FallingEdge(dut.clk)
    dut.rst.value = 0
    await FallingEdge(dut.clk)

    comparators = Comparators(dut, plan)
    cocotb.start_soon(comparators.run())
    result["trim_cycles"] = await job(dut, "start_trim")
    result["trims"] = {"i": int(dut.trim_i.value), "q": int(dut.trim_q.value), "iq": int(dut.trim_iq.value)}
    result["lock_cycles"] = await job(dut, "start_lock")
    result["dcc_i"] = int(dut.dcc_i_code.value)
    result["dcc_q"] = int(dut.dcc_q_code.value)
    if "iq" in comparators.curves:
        result["iq_cycles"] = await job(dut, "start_iq")
        result["iq"] = int(dut.iq_code.value)
    result["decisions"] = comparators.decisions
    result["finished"] = True
    with open(os.environ["CLOCK_RESULT"], "w") as handle:
        json.dump(result, handle, indent=1)

# ----------------------------------------------------------------------------
# training_tests.py : cocotb runs behind indar.training
# ----------------------------------------------------------------------------
import cocotb

from driver import BOOST, bring_up, case_data, check_rows, read, start, write_result
from indar.training import Link


@cocotb.test()
async def train(dut):
    case = case_data()
    link = Link.from_dict(case["link"])
    keys = ("boost", "tol", "fraction", "phase", "position", "limit", "trace", "rewrite")
    settings = {key: case[key] for key in keys if key in case}
    loop, result = await bring_up(dut, link, route=case["route"], **settings)
    loop.stop()
    if loop.trace is not None:
        result["trace"] = loop.trace
    write_result(result)


@cocotb.test()
async def check(dut):
    case = case_data()
    await start(dut)
    counts = await check_rows(dut, case["rows"], case["first"], case["last"])
    write_result(counts)


@cocotb.test()
async def settings(dut):
    await start(dut)
    write_result({"boost": await read(dut, BOOST)})

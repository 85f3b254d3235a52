import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.calib import Calibration, Comparator                  # noqa: E402
from test_tx_logic import PERIOD_PS, Bench, calibrate, flags      # noqa: E402


def model_from(path):
    tables = json.loads(Path(path).read_text())
    return Calibration(tables["pull_up"], tables["pull_down"], tables["ladder"],
                       tables["padp"], tables["padn"], Comparator(offset=tables["offset"]),
                       vdd=tables["vdd"])


# Runs the bring-up once on tables that the blocks bench wrote: the impedance
# loop, then the level trim, with the comparator answering from those tables.
@cocotb.test()
async def calibrate_on_tables(dut):
    model = model_from(os.environ["CALIBRATE_TABLES"])
    bench = Bench(dut)
    bench.case = "blocks"
    dut.rst_n.value = 0
    dut.reg_write.value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0
    dut.word_in.value = 0
    dut.cmp_out.value = 0
    cocotb.start_soon(Clock(dut.ck312, PERIOD_PS, unit="ps").start())
    await Timer(5 * PERIOD_PS, "ps")
    dut.rst_n.value = 1
    cocotb.start_soon(bench.comparator())

    status, zpu, zpd, levels = await calibrate(bench, model)
    result = {"status": status, "zpu": zpu, "zpd": zpd, "levels": list(levels),
              "flags": flags(status), "missed": bench.failures}
    Path(os.environ["CALIBRATE_RESULT"]).write_text(json.dumps(result, indent=1))

import json
import os
import sys
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from model.calib import Calibration, Comparator                  # noqa: E402
from test_tx_logic import Bench, calibrate, flags                 # noqa: E402
from blocks_measure import OffsetCalibration                      # noqa: E402


def model_from(path):
    tables = json.loads(Path(path).read_text())
    if "comparator" in tables:
        return OffsetCalibration(tables["pull_up"], tables["pull_down"], tables["ladder"],
                                 tables["padp"], tables["padn"], vdd=tables["vdd"],
                                 **tables["comparator"])
    return Calibration(tables["pull_up"], tables["pull_down"], tables["ladder"],
                       tables["padp"], tables["padn"], Comparator(offset=tables["offset"]),
                       vdd=tables["vdd"])


# Runs the bring-up once on tables that the blocks bench wrote: the impedance
# loop, then the level trim, with the comparator answering from those tables.
@cocotb.test()
async def calibrate_on_tables(dut):
    model = model_from(os.environ["CALIBRATE_TABLES"])
    bench = Bench(dut, model)
    bench.case = "blocks"
    await bench.start()

    status, zpu, zpd, levels = await calibrate(bench, model)
    result = {"status": status, "zpu": zpu, "zpd": zpd, "levels": list(levels),
              "flags": flags(status), "missed": bench.failures}
    Path(os.environ["CALIBRATE_RESULT"]).write_text(json.dumps(result, indent=1))

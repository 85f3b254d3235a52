import argparse
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("tables")
    parser.add_argument("result")
    parser.add_argument("build")
    parser.add_argument("--reuse", action="store_true", help="keep the last build")
    args = parser.parse_args()

    from cocotb_tools.runner import get_runner

    build_dir = Path(args.build)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="tx_logic", build_args=["-g2012"],
                 build_dir=build_dir, timescale=("1ps", "1ps"), always=not args.reuse)
    os.environ["CALIBRATE_TABLES"] = str(Path(args.tables).resolve())
    os.environ["CALIBRATE_RESULT"] = str(Path(args.result).resolve())
    runner.test(hdl_toplevel="tx_logic", test_module="test_tx_calibrate", test_dir=ROOT / "tb",
                build_dir=build_dir, results_xml=str(build_dir / "results.xml"))


if __name__ == "__main__":
    main()

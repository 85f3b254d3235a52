import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))


def cocotb_bench(build_dir, results, tables, corner, datapath):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="tx_logic", build_args=["-g2012"],
                 build_dir=build_dir, timescale=("1ps", "1ps"), always=True)
    os.environ.update(LOGIC_RESULTS=str(results), LOGIC_TABLES=str(Path(tables).resolve()),
                      LOGIC_CORNER=corner, LOGIC_DATAPATH="1" if datapath else "0")
    runner.test(hdl_toplevel="tx_logic", test_module="test_tx_logic", test_dir=ROOT / "tb",
                build_dir=build_dir, results_xml=str(build_dir / "results.xml"))


def reset_test(build_dir):
    build_dir.mkdir(parents=True, exist_ok=True)
    image = build_dir / "tx_reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tx_reset_tb",
                    str(ROOT / "tb" / "tx_reset_tb.sv"), *map(str, SOURCES)],
                   check=True, stderr=subprocess.DEVNULL)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return run.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("part", choices=["bench", "reset"])
    parser.add_argument("--build", default=str(ROOT / "build" / "logic"))
    parser.add_argument("--tables", help="corner tables that benches/logic.py wrote")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--datapath", action="store_true", help="add the cases no corner bears on")
    args = parser.parse_args()
    build_dir = Path(args.build)
    if args.part == "bench":
        if not args.tables:
            parser.error("the bench needs --tables")
        cocotb_bench(build_dir / f"cocotb_{args.corner}", build_dir / f"results_{args.corner}.json",
                     args.tables, args.corner, args.datapath)
    else:
        sys.stdout.write(reset_test(build_dir / "reset"))


if __name__ == "__main__":
    main()

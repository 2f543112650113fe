#!/usr/bin/env python3
# Cold start trace

import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import coldstart  # noqa: E402
from model.ring import RingLaw  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Cold start of the logic around a corner's fitted law, every cycle kept")
    parser.add_argument("folder", help="run folder to write")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ratio", type=int, default=10)
    parser.add_argument("--cycles", type=int, default=800)
    parser.add_argument("--start-error", type=float, default=0.0, help="fraction, +0.015 is 1.5 %% fast after the preset")
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Take the corner's law from the model bench's fits
    corners = json.loads(coldstart.LAW_FILE.read_text())
    entry = corners["corners"].get(arguments.corner)
    if entry is None:
        raise SystemExit(f"coldstart_trace: {coldstart.LAW_FILE} has no corner {arguments.corner}")
    law = RingLaw.from_dict(entry["law"])
    print(f"coldstart_trace: {arguments.corner} law from {entry['run']}", flush=True)

    # Run the start through the logic in cocotb
    print(f"coldstart_trace: N = {arguments.ratio}, {arguments.cycles} cycles from the reset release", flush=True)
    result = coldstart.cold_start(law, arguments.ratio, arguments.start_error, cycles=arguments.cycles,
                                  build_dir=folder / "build", trace=folder / "trace.json")
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    summary = {"corner": arguments.corner, "law_run": entry["run"], "law_source": corners["source"], "commit": commit,
               "result": result.to_dict()}
    (folder / "coldstart.json").write_text(json.dumps(summary, indent=1) + "\n")
    state = f"locked in {result.lock_us:.2f} us" if result.locked else result.failure
    print(f"coldstart_trace: {state}, codes {result.codes}; wrote {folder / 'trace.json'}", flush=True)
    return 0 if result.locked else 1


if __name__ == "__main__":
    sys.exit(main())

"""What the resonance detector adds while it is off: capacitance at each node, NF and supply current.

The core is simulated twice at one code, as it is and with the detector's instance taken out of its netlist."""

import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import load  # noqa: E402


def without_detector(env):
    """A copy of the netlist whose bistune_diff has no detector; DEC gets 1 Gohm so the node keeps a dc path."""
    text = Path(env["netlist"]).read_text()
    stripped, count = re.subn(r"^xdetector .*resonance_detector\s*$", "rdetectorabsent DEC VSS 1g", text, flags=re.MULTILINE)
    if count != 1:
        raise common.BenchError(f"expected one resonance_detector instance in {env['netlist']}, found {count}")
    path = env["dir"] / "cells_without_detector.spice"
    path.write_text(stripped)
    return dict(env, netlist=str(path))


def main():
    env = common.environment()
    code = int(sys.argv[1])
    table = {"with": load.figures(env, "", code), "without": load.figures(without_detector(env), "", code)}
    (env["dir"] / "detector_load.json").write_text(json.dumps({"code": code, "figures": table}, indent=1))
    for node in load.NODES:
        added = table["with"][f"c_{node}_ff"] - table["without"][f"c_{node}_ff"]
        print(f"added_{node.replace('.', '_')}_ff = {added:.3f}")
    print(f"nf_db = {table['with']['nf_db']:.4f}")
    print(f"added_nf_db = {table['with']['nf_db'] - table['without']['nf_db']:.4f}")
    print(f"added_idd_ma = {table['with']['idd_ma'] - table['without']['idd_ma']:.4f}")


if __name__ == "__main__":
    common.guarded(main, "detector load")

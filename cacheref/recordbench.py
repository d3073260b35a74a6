"""Block bench of the model records: the nominal Blocks at the tester's 27 C and 1.8 V, and over
the trim bench's temperatures at the corner's supply (for the trimmed tempco), as JSON."""

import json
import sys
import time
from pathlib import Path

from cacheref import model
from cacheref.blocks import DECK as BLOCKS_DECK, BlockRuns
from cacheref.modelbench import METER, ModelBuild
from cacheref.ngspice import NgspiceError
from cacheref.records import CODE_HIGH, CODE_LOW, OUTPUT, blocks_json
from cacheref.trimbench import BenchError, T_TRIM, TEMPS, VDD_TRIM, _env, _netlist, _start


def run():
    header, netlist = _env("SIGNOFF_HEADER"), _env("SIGNOFF_NETLIST")
    workdir = Path(_env("SIGNOFF_DIR"))
    vdd = float(_env("SIGNOFF_VDD"))
    _netlist(netlist)
    ng = _start(workdir)
    deck = workdir / "blocks.sp"
    deck.write_text(BLOCKS_DECK.format(header=header, netlist=netlist))
    build = ModelBuild(BlockRuns(ng, deck))

    # each switch closed in one build and open in the other
    low, core_low, levels = build.point(T_TRIM, VDD_TRIM, CODE_LOW, METER)
    high, core_high, _ = build.point(T_TRIM, VDD_TRIM, CODE_HIGH, METER, start=levels)
    gain = model.offset_gain(low)

    # the trim bench's sweep: its temperatures at the corner's supply, meter off, both codes
    sweep, start = [], None
    for temp in sorted({*TEMPS, T_TRIM}):
        low_t, _, start = build.point(temp, vdd, CODE_LOW, start=start)
        high_t, _, _ = build.point(temp, vdd, CODE_HIGH, start=start)
        sweep.append([blocks_json(low_t), blocks_json(high_t)])
    (workdir / OUTPUT).write_text(json.dumps({
        "corner": _env("SIGNOFF_CORNER"),
        "temp": T_TRIM,
        "vdd": VDD_TRIM,
        "meter": {"ohms": METER.ohms, "amps": METER.amps},
        "blocks": [blocks_json(low), blocks_json(high)],
        "sweep_vdd": vdd,
        "sweep": sweep,
        "vref": [core_low.vref, core_high.vref],
        "offset_gain": gain,
    }, indent=1))
    return {
        "vref_low": core_low.vref,
        "vref_high": core_high.vref,
        "vos_mv": 1e3 * low.vos,
        "m2": core_low.m2,
        "m3": core_low.m3,
        "m5": core_low.m5,
        "dveb_mv": 1e3 * core_low.dveb,
        "vc_mv": 1e3 * core_low.v_c,
        "offset_gain": gain,
        "sweep_points": len(sweep),
    }


def main():
    start = time.time()
    try:
        figures = run()
    except (BenchError, model.ModelError, NgspiceError, OSError) as e:
        print(f"Error: model blocks bench: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.8g}")
    print(f"model blocks bench: {time.time() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

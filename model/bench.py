#------------------------------------------------------------------------------
# bench.py  model testbench: block runs, lock, ladder and the whole circuit
#------------------------------------------------------------------------------
import argparse
import os
import shutil
import sys

import numpy as np

from measure.cpu_time import own_seconds, report
from measure.posts import filter_figures
from measure.record import RecordError
from model import blocks, ladder


def figure(name, value):
    print(f"{name} = {value:.4f}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm-C model against the whole circuit")
    parser.add_argument("--blocks-only", action="store_true",
                        help="block runs, lock and ladder, without the whole-circuit transient")
    options = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("error: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        return 2
    blocks.prepare(folder, header, netlist)

    try:
        #-------------------------------------------------------- block runs
        table = blocks.rail_table(folder)
        resistance = blocks.sampled_resistance(folder)
        capacitors = blocks.core_capacitors(netlist, table.c_unit)

        #-------------------------------------------------------- lock, then ladder
        rail, model = ladder.tuned_ladder(table, resistance, capacitors)
        cell = ladder.cell_at(table, rail)
        cutoff = model.cutoff_hz() / 1e6
        figure("r_sampled_ohm", resistance)
        figure("vrail_v", rail)
        figure("gm_ms", cell.gm * 1e3)
        figure("ao", cell.ao)
        figure("passband_db", model.gain_db(ladder.PASSBAND_HZ))
        figure("atten_100m_db", model.gain_db(ladder.PASSBAND_HZ) - model.gain_db(100e6))
        figure("cutoff_mhz", cutoff)
        if options.blocks_only:
            return 0

        #-------------------------------------------------------- whole circuit
        shutil.copyfile(os.path.join(blocks.ROOT, "spice", "orgmtune.spice"),
                        os.path.join(folder, "orgmtune.spice"))
        output = blocks.run_deck(folder, "filter.sp",
                                 blocks.bench_deck("filter.sp", extra_includes=("orgmtune.spice",)))
        transistors = filter_figures(os.path.join(folder, "filter.dat"))["cutoff_mhz"]
    except (blocks.BlockError, RecordError, ValueError, OSError) as error:
        print(f"error: {error}")
        return 1

    vrail_line = [line for line in output.splitlines() if line.startswith("vrail_v")]
    if vrail_line:
        figure("transistor_vrail_v", float(vrail_line[0].split("=")[1].split()[0]))
    error_pct = (cutoff - transistors) / transistors * 100
    figure("transistor_cutoff_mhz", transistors)
    figure("cutoff_error_signed_pct", error_pct)
    figure("cutoff_error_pct", abs(error_pct))
    return 0


if __name__ == "__main__":
    status = main()
    report(own_seconds())
    sys.exit(status)

"""Reference spur of the whole transistor loop at 6.0 GHz with the detector and pump of the seed whose static
phase offset is largest."""

import os
import sys

import buffer
import loop_short
import mismatch
import spicelib


def main():
    corner = spicelib.current_corner()
    folder = spicelib.work_folder("pump_spur")
    netlist = spicelib.netlist_text()
    seeds = [int(sys.argv[1])] if len(sys.argv) > 1 else list(mismatch.SEEDS)
    with open(folder / "pump_seeds.txt", "w") as log:
        runs = buffer.detector_runs(folder, corner, netlist, log, tags=[f"seed{seed}" for seed in seeds])
        seed, offset = buffer.largest_offset({seed: runs[f"seed{seed}"][0] for seed in seeds})
        currents = buffer.pump_currents(folder, corner, netlist, log, seeds=[seed])
    up, down = currents[(seed, buffer.PUMP_CODE, 0.5 * corner.vdd)]
    spicelib.figure("pump_seed", seed)
    spicelib.figure("static_offset_ps", offset * 1e12)
    spicelib.figure("pump_up_ua", up * 1e6)
    spicelib.figure("pump_down_ua", down * 1e6)
    spicelib.figure("pump_updown_pct", buffer.mismatch_pct(up, down))
    spicelib.figure("pump_updown_worst_pct", max(abs(buffer.mismatch_pct(*pair)) for pair in currents.values()))

    # The loop decks read the cells from SIGNOFF_NETLIST, so the seed's detector and pump go in under their own
    # names, the pump whole at its units' mean offsets as in the buffer bench.
    cells = netlist
    for block, text in (("pfd", mismatch.split_tree(netlist, "pfd", seed)),
                        ("charge_pump", mismatch.averaged(netlist, "charge_pump", seed))):
        cells = cells.replace("\n".join(mismatch.subcircuit(netlist, block)), text)
    if cells.count("delvtrand=") != sum(text.count("delvtrand=") for text in (
            mismatch.split_tree(netlist, "pfd", seed), mismatch.averaged(netlist, "charge_pump", seed))):
        raise spicelib.SimulationError("the seed's detector or pump did not replace the nominal one")
    path = folder / f"cells_seed{seed}.sp"
    path.write_text(cells)
    os.environ["SIGNOFF_NETLIST"] = str(path)
    os.environ["SIGNOFF_DIR"] = str(folder)
    loop_short.main()


if __name__ == "__main__":
    spicelib.main_guard(main)

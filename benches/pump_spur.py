"""Reference spur of the whole transistor loop at 6.0 GHz with the pump of the worst up/down seed."""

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
    with open(folder / "pump_seeds.txt", "w") as log:
        currents = buffer.pump_currents(folder, corner, netlist, log)
    seed = int(sys.argv[1]) if len(sys.argv) > 1 else buffer.worst_mismatch(currents)[0]
    up, down = currents[seed]
    spicelib.figure("pump_seed", seed)
    spicelib.figure("pump_up_ua", up * 1e6)
    spicelib.figure("pump_down_ua", down * 1e6)
    spicelib.figure("pump_updown_pct", buffer.mismatch_pct(up, down))

    # the loop decks read the cells from SIGNOFF_NETLIST, so the seed's pump goes in under the pump's own name
    pump = "\n".join(mismatch.subcircuit(netlist, "charge_pump"))
    cells = folder / f"cells_seed{seed}.sp"
    cells.write_text(netlist.replace(pump, mismatch.split(netlist, "charge_pump", seed)))
    os.environ["SIGNOFF_NETLIST"] = str(cells)
    os.environ["SIGNOFF_DIR"] = str(folder)
    loop_short.main()


if __name__ == "__main__":
    spicelib.main_guard(main)

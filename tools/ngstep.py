"""Runs one deck in ngspice's shared library with a largest time step that follows the clock.

usage: ngstep.py DECK FINE_NS COARSE_NS PERIOD_NS OPEN_NS CLOSE_NS
"""

import ctypes
import math
import os
import sys

LIBRARY = "libngspice.so"

SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)
GET_SYNC = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                            ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)


class Schedule:
    """The largest step allowed from a time point: fine inside a window, coarse up to the next one."""

    def __init__(self, fine, coarse, period, open_at, close_at):
        self.fine, self.coarse, self.period = fine, coarse, period
        self.open_at, self.close_at = open_at, close_at

    def limit(self, time):
        k = math.floor((time - self.open_at) / self.period)
        start = self.open_at + k * self.period
        if time < start + (self.close_at - self.open_at):
            return self.fine
        return min(self.coarse, max(start + self.period - time, self.fine))


def main():
    if len(sys.argv) != 7:
        raise SystemExit(__doc__)
    deck = sys.argv[1]
    fine, coarse, period, open_at, close_at = (float(value) * 1e-9 for value in sys.argv[2:])
    if not (0 < fine <= coarse and close_at > open_at and close_at - open_at < period):
        raise SystemExit("ngstep: bad schedule")
    schedule = Schedule(fine, coarse, period, open_at, close_at)

    # a transient with uic has no initial solution to wait for
    with open(deck) as handle:
        cold = any(line.lower().startswith(".tran") and "uic" in line.lower().split() for line in handle)
    state = {"exit": None, "started": cold, "steps": 0}

    def send_char(text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        if line.startswith("Initial Transient Solution"):
            state["started"] = True
        sys.stdout.write(line + "\n")
        return 0

    def send_stat(text, ident, user):
        return 0

    def controlled_exit(status, unload, quit_, ident, user):
        state["exit"] = status
        return 0

    def get_sync(time, delta, old_delta, redo, ident, location, user):
        if state["started"]:
            delta[0] = min(delta[0], schedule.limit(time))
            state["steps"] += 1
        return 0

    callbacks = (SEND_CHAR(send_char), SEND_STAT(send_stat), CONTROLLED_EXIT(controlled_exit), GET_SYNC(get_sync))
    try:
        spice = ctypes.CDLL(LIBRARY)
    except OSError as error:
        raise SystemExit(f"ngstep: cannot load {LIBRARY}: {error}")
    spice.ngSpice_Command.argtypes = [ctypes.c_char_p]
    ident = ctypes.c_int(0)

    if spice.ngSpice_Init(callbacks[0], callbacks[1], callbacks[2], None, None, None, None) != 0:
        raise SystemExit("ngstep: ngSpice_Init failed")
    if spice.ngSpice_Init_Sync(None, None, callbacks[3], ctypes.byref(ident), None) != 0:
        raise SystemExit("ngstep: ngSpice_Init_Sync failed")

    # The library ignores SPICE_USERINIT_DIR, where signoff puts the kit's .spiceinit, so where no
    # other one is found its lines go in as commands ('source' would read them as a netlist).
    own = [place for place in (os.getcwd(), os.path.expanduser("~")) if os.path.isfile(os.path.join(place, ".spiceinit"))]
    given = os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
    if not own and os.environ.get("SPICE_USERINIT_DIR") and os.path.isfile(given):
        for line in open(given).read().splitlines():
            if line.strip() and not line.lstrip().startswith(("*", "#")):
                if spice.ngSpice_Command(line.strip().encode()) != 0:
                    raise SystemExit(f"ngstep: {given}: '{line.strip()}' failed")
    status = spice.ngSpice_Command(f"source {os.path.abspath(deck)}".encode())
    sys.stdout.flush()
    if status != 0 or state["exit"] not in (None, 0):
        raise SystemExit(f"ngstep: ngspice stopped ({status}, {state['exit']})")
    if not state["steps"]:
        raise SystemExit("ngstep: the transient never started, so no step followed the schedule")
    os._exit(0)


if __name__ == "__main__":
    main()

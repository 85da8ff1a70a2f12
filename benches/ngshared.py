"""Runs one deck in ngspice's shared library with a largest time step that tightens from a given time on.

    python3 benches/ngshared.py FINE_FROM FINE_STEP DECK

ngspice's .tran holds one largest step for a whole run. The whole search idles for 2.5 us with CMOS edges
only and then needs steps of at most 10 ps while the radio's LO runs: in the detector's deck a largest step
of 20 ps moved both decisions by about 23 mV, 0.7 of a code, where 5 ps and 10 ps agreed within 3.4 mV. So
the deck's own .tran sets the coarse largest step, and here libngspice's synchronisation callback
(ngSpice_Init_Sync) holds every step from FINE_FROM seconds on to at most FINE_STEP seconds; a step before it
ends at FINE_FROM, or at most FINE_STEP past it where FINE_FROM is nearer than that. The deck, its .control section included, runs as `ngspice -b` would run it,
after the commands of $SPICE_USERINIT_DIR/.spiceinit (the kit's compiled models); its output goes to
stdout. The exit status is 1 when ngspice asked to exit with an error or the library is missing."""

import ctypes
import ctypes.util
import os
import pwd
import sys
from pathlib import Path

SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
GET_SYNC = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p
)


def library():
    name = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not name:
        sys.exit("ngshared: libngspice not found (set NGSPICE_LIBRARY to its path)")
    return ctypes.CDLL(name)


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__.split("\n\n")[0])
    fine_from, fine_step = float(sys.argv[1]), float(sys.argv[2])
    deck = Path(sys.argv[3]).resolve()
    if not deck.is_file() or fine_step <= 0:
        sys.exit(f"ngshared: no deck {deck} or a step that is not positive")
    ngspice = library()
    state = {"exit": None, "steps": 0}

    def send_char(text, ident, user):
        line = text.decode(errors="replace")
        for stream in ("stdout ", "stderr "):
            if line.startswith(stream):
                line = line[len(stream):]
        print(line, flush=True)
        return 0

    def send_stat(text, ident, user):
        return 0

    def controlled_exit(status, immediate, on_quit, ident, user):
        state["exit"] = (status, bool(on_quit))
        return 0

    def sync(time, delta, old_delta, redo, ident, location, user):
        # the fine step from fine_from on; before it, a step ends at fine_from or at most fine_step past it
        state["steps"] += 1
        if time >= fine_from:
            delta[0] = min(delta[0], fine_step)
        elif time + delta[0] > fine_from:
            delta[0] = max(fine_from - time, fine_step)
        return 0

    # the library reads a .spiceinit from the working folder or the user's home at its start, which ngspice -b
    # under signoff does not (it reads $SPICE_USERINIT_DIR's); ngSpice_nospiceinit crashed here when called
    # before ngSpice_Init, so a run with such a file is refused rather than given the kit's models twice
    for stray in (Path.cwd() / ".spiceinit", Path(pwd.getpwuid(os.getuid()).pw_dir) / ".spiceinit"):
        if stray.is_file():
            sys.exit(f"ngshared: {stray} would be read by libngspice at its start; move it away")
    callbacks = (SEND_CHAR(send_char), SEND_STAT(send_stat), CONTROLLED_EXIT(controlled_exit), GET_SYNC(sync))
    ngspice.ngSpice_Init(callbacks[0], callbacks[1], callbacks[2], None, None, None, None)
    ngspice.ngSpice_Init_Sync(None, None, callbacks[3], None, None)
    init = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if os.environ.get("SPICE_USERINIT_DIR") and init.is_file():
        for line in init.read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                ngspice.ngSpice_Command(line.encode())
    os.chdir(deck.parent)
    ngspice.ngSpice_Command(f"source {deck.name}".encode())
    print(f"ngshared: {state['steps']} step calls, fine from {fine_from:g} s at {fine_step:g} s", flush=True)
    if state["exit"] is not None and not state["exit"][1]:
        print(f"ngshared: error: ngspice asked to exit with status {state['exit'][0]}", flush=True)
        sys.exit(1)
    sys.stdout.flush()


if __name__ == "__main__":
    main()

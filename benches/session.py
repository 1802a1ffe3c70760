import ctypes
import os
import re
from pathlib import Path

from deck import ERROR, NUMBER

PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One ngspice in this process, through its shared library, so that a circuit keeps its mismatch draw between runs."""

    def __init__(self, log):
        self.log = open(log, "w")
        self.lines = []
        self.exited = False
        self._callbacks = (PRINT(self._print), STATUS(lambda *_: 0), EXIT(self._exit))
        self.lib = ctypes.CDLL("libngspice.so")
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        if self.lib.ngSpice_Init(*self._callbacks, None, None, None, None) != 0:
            raise RuntimeError("libngspice did not start")

        # the shared library reads no .spiceinit, so the kit's OSDI models are loaded here
        init = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
        for line in init.read_text().split("\n"):
            if line.strip() and not line.startswith("*"):
                self.command(line.strip())

    def _print(self, text, _id, _user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, *_):
        self.exited = True
        self.log.write(f"ngspice asked to exit with status {status}\n")
        return 0

    def command(self, text):
        """Run one command and return what it printed. Any error that ngspice reports raises."""
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        failed = self.lib.ngSpice_Command(text.encode())
        printed = self.lines[start:]
        errors = [line for line in printed if ERROR.search(line)]
        if failed or errors or self.exited:
            self.log.flush()
            raise RuntimeError(f"ngspice failed on '{text}': {(errors or ['exit'])[0]}; see {self.log.name}")
        return printed

    def values(self, text):
        """{name: number} of the 'name = number' lines printed by a command such as meas or print."""
        found = {}
        for line in self.command(text):
            if match := re.match(rf"^(?:stdout )?\s*(\w+)\s*=\s*({NUMBER})", line):
                found[match[1].lower()] = float(match[2])
        return found

    def close(self):
        self.log.close()

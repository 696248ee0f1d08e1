import os
import re
import subprocess
from pathlib import Path

MARKER = "nunatak_command_done"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"could not find a valid modelname|unable to open|undefined parameter|no such command", re.I)


class SimulationError(RuntimeError):
    pass


# SIGNOFF ENVIRONMENT

def signoff_files():
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run the bench through signoff") from None


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "unknown")


# PIPE SESSION

class Session:
    """One ngspice process driven through its pipe mode, so that a trim search keeps one mismatch draw."""

    def __init__(self, deck, folder, log_name="ngspice.log", timeout=1200):
        self.folder = Path(folder)
        self.timeout = timeout
        self.log = open(self.folder / log_name, "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p"], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command(f"source {Path(deck).resolve()}")

    def command(self, *lines):
        for line in lines:
            self.process.stdin.write(line + "\n")
        self.process.stdin.write(f"echo {MARKER}\n")
        self.process.stdin.flush()
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                self.log.flush()
                raise SimulationError(f"ngspice ended during: {lines[-1]}; see {self.log.name}")
            if line.strip() == MARKER:
                break
            output.append(line)
        self.log.write("".join(output))
        self.log.flush()
        failures = [line.strip() for line in output if ERROR.search(line)]
        if failures:
            raise SimulationError(f"ngspice: {failures[0]} (after {lines[-1]}); see {self.log.name}")
        return "".join(output)

    def measure(self, text):
        """Value of a 'meas' line, which must not fail."""
        output = self.command(text)
        name = text.split()[2]
        found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M | re.I)
        if not found or "failed" in output.lower():
            raise SimulationError(f"measure {name} found nothing; see {self.log.name}")
        return float(found[1])

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(timeout=60)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        if exception[0] is not None and self.process.poll() is None:
            self.process.kill()
        self.close()

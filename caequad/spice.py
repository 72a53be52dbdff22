"""ngspice in pipe mode"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

SENTINEL = "caequad_step_done"
FATAL = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Undefined parameter|no such vector", re.M)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


class SpiceError(RuntimeError):
    pass


class Simulator:
    """One ngspice process, so that every analysis sees the same mismatch draw."""

    def __init__(self, deck, folder):
        self.folder = Path(folder)

        # parse once in batch mode: in pipe mode a parameter error waits for an answer on stdin
        check = self.folder / "parse_check.sp"
        check.write_text(re.sub(r"(?mi)^\.end\s*$", ".control\nquit\n.endc\n.end", Path(deck).read_text()))
        parsed = subprocess.run(["ngspice", "-b", str(check)], cwd=self.folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
        if parsed.returncode != 0 or FATAL.search(parsed.stdout + parsed.stderr):
            raise SpiceError(f"{Path(deck).name} does not parse: {(parsed.stdout + parsed.stderr).strip()[-400:]}")

        self.log = open(self.folder / "ngspice.log", "w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", str(deck)], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1, env=os.environ | {"OMP_NUM_THREADS": "1"})
        self.command("echo loaded")

    def command(self, text):
        """Send one or more commands and return what ngspice printed; any error line raises."""
        self.process.stdin.write(f"{text}\necho {SENTINEL}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SpiceError(f"ngspice ended during '{text}'; see {self.log.name}")
            self.log.write(line)
            if line.strip() == SENTINEL:
                break
            lines.append(line)
        self.log.flush()
        output = "".join(lines)
        if found := FATAL.search(output):
            raise SpiceError(f"ngspice failed on '{text}': {found.string[found.start():].splitlines()[0]}")
        return output

    def analysis(self, line, temp):
        """Run one analysis at an explicit temperature and check that ngspice used it."""
        output = self.command(f"option temp={temp}\n{line}")
        used = {float(value) for value in TEMPERATURE.findall(output)}
        if used != {float(temp)}:
            raise SpiceError(f"'{line}' ran at {sorted(used)} C, not {temp} C")
        if "Transient op finished" in output or "gmin stepping failed" in output and "source stepping failed" in output:
            raise SpiceError(f"'{line}': the operating point did not converge")
        return output

    def alter(self, **parameters):
        """Change parameters and re-parse the circuit."""
        self.command("\n".join(f"alterparam {name}={value}" for name, value in parameters.items()) + "\nreset")

    def values(self, *expressions):
        """Evaluate scalar expressions after an analysis (for example v(a) after op)."""
        found = {}
        for number, expression in enumerate(expressions):
            output = self.command(f"let caequad_value{number} = {expression}\nprint caequad_value{number}")
            match = re.search(rf"(?m)^caequad_value{number}\s*=\s*(\S+)", output)
            if not match:
                raise SpiceError(f"no value for {expression}")
            found[expression] = float(match[1])
        return found

    def vectors(self, *names):
        """Time and waveforms of the last transient as numpy arrays."""
        path = self.folder / "vectors.txt"
        path.unlink(missing_ok=True)
        self.command("set wr_singlescale\nset wr_vecnames\noption numdgt=12\n" f"wrdata {path.name} " + " ".join(names))
        if not path.exists():
            raise SpiceError(f"wrdata wrote nothing for {names}")
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape[1] != len(names) + 1:
            raise SpiceError(f"wrdata gave {data.shape[1]} columns for {len(names)} vectors")
        return data[:, 0], {name: data[:, column + 1] for column, name in enumerate(names)}

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()
        return self.process.returncode

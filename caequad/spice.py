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
PAUSED = re.compile(r"(?m)^\s*(\d+)\s*:\s*condition met: stop\s+when time >")
LAST_TIME = re.compile(r"(?m)^caequad_last_time\s*=\s*(\S+)")
TRANSIENT = re.compile(r"^\s*tran\s+\S+\s+(\S+)n\b")


class SpiceError(RuntimeError):
    pass


class Simulator:
    """One ngspice process, so that every analysis sees the same mismatch draw."""

    # transient time simulated by every instance of this process, in ns
    simulated_ns = 0.0

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.paused_ns = None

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
        self._check_temperature(output, line, temp)
        if "Transient op finished" in output or "gmin stepping failed" in output and "source stepping failed" in output:
            raise SpiceError(f"'{line}': the operating point did not converge")
        if found := TRANSIENT.match(line):
            Simulator.simulated_ns += float(found[1])
        self.paused_ns = None
        return output

    @staticmethod
    def _check_temperature(output, line, temp):
        used = {float(value) for value in TEMPERATURE.findall(output)}
        if used != {float(temp)}:
            raise SpiceError(f"'{line}' ran at {sorted(used)} C, not {temp} C")

    def _pause(self, output, pause_ns):
        """Check that the transient stopped at its breakpoint, and clear that breakpoint."""
        stopped = PAUSED.findall(output)
        if len(stopped) != 1:
            raise SpiceError(f"the transient did not pause at {pause_ns} ns")
        reached = LAST_TIME.search(self.command(f"delete {stopped[0]}\nlet caequad_last_time = time[length(time)-1]\n"
                                                "print caequad_last_time"))
        # the breakpoint fires at the first step past it, so a step that ends exactly there is allowed for
        if not reached or not float(reached[1]) * 1e9 >= pause_ns * (1 - 1e-9):
            raise SpiceError(f"the transient paused before {pause_ns} ns")
        Simulator.simulated_ns += float(reached[1]) * 1e9 - (self.paused_ns or 0.0)
        self.paused_ns = float(reached[1]) * 1e9
        return self.paused_ns

    def begin(self, line, temp, pause_ns):
        """Start a transient that pauses once time passes pause_ns; returns the time it paused at (ns)."""
        output = self.command(f"option temp={temp}\nstop when time > {pause_ns:.12g}n\n{line}")
        self._check_temperature(output, line, temp)
        if "Transient op finished" in output:
            raise SpiceError(f"'{line}': the operating point did not converge")
        self.paused_ns = None
        return self._pause(output, pause_ns)

    def advance(self, pause_ns, temp, **sources):
        """Set DC sources of the paused transient (no re-parse), then run it on past pause_ns."""
        if self.paused_ns is None:
            raise SpiceError("no paused transient to resume")
        lines = [f"alter {name} dc={value:.6g}" for name, value in sources.items()]
        output = self.command("\n".join(lines + [f"stop when time > {pause_ns:.12g}n", "resume"]))
        self._check_temperature(output, "resume", temp)
        return self._pause(output, pause_ns)

    def cpu_s(self):
        """CPU time that this ngspice process has used so far."""
        fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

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

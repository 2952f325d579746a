"""One ngspice process in pipe mode, driven command by command."""

import itertools
import os
import re
import selectors
import shutil
import subprocess
from pathlib import Path

from cuarta.measure import read_values

_PROMPT = re.compile(r"^(?:ngspice \d+ -> ?)+")
_ERROR = re.compile(
    r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)"
    r"|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such vector|no such command"
    r"|is not available or has zero length|\bfailed!|Command '\w+' failed|No such file or directory"
    r"|Unable to open|^\s*Undefined parameter|is not a valid .* line, ignored|^\s*Too (?:few|many) parameters for subcircuit"
)


class NgspiceError(RuntimeError):
    pass


def errors(text):
    """Lines of ngspice output that make its results worthless."""
    lines = (_PROMPT.sub("", line).strip() for line in text.splitlines())
    return [line for line in lines if _ERROR.search(line)]


class Session:
    """Send commands to one ngspice and read until a sentinel comes back.

    Every wait polls the pipe for at most poll_seconds, and a command fails after max_polls polls in a row
    bring no output, or after max_lines lines without its sentinel.
    """

    def __init__(self, folder, log=None, poll_seconds=1.0, max_polls=1800, max_lines=5_000_000, executable="ngspice"):
        self.folder = Path(folder)
        self.poll_seconds = poll_seconds
        self.max_polls = max_polls
        self.max_lines = max_lines
        self.log = open(log, "a", encoding="utf-8") if log else None
        self._count = itertools.count(1)
        self._pending = b""

        # stdbuf keeps stdout line-buffered, so ngspice's stderr messages land in order
        argv = [executable, "-p"]
        if shutil.which("stdbuf"):
            argv = ["stdbuf", "-oL", "-eL", *argv]
        try:
            self.process = subprocess.Popen(argv, cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT)
        except OSError as error:
            self._close_log()
            raise NgspiceError(f"ngspice did not start: {error}") from None
        self._selector = selectors.DefaultSelector()
        self._selector.register(self.process.stdout, selectors.EVENT_READ)
        try:
            self.run("set noaskquit", "set num_threads=1")
        except NgspiceError:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def run(self, *commands):
        """Run commands in order and return their output. Raises NgspiceError on any ngspice error."""
        sentinel = f"cuarta_done_{os.getpid()}_{next(self._count)}"
        self._send([*commands, f"echo {sentinel}"])
        lines = self._read_until(sentinel, commands)
        text = "\n".join(lines)
        if found := errors(text):
            raise NgspiceError(f"ngspice failed on {'; '.join(commands)}: {' | '.join(found[:3])}")
        return text

    def source(self, deck):
        return self.run(f"source {Path(deck).resolve()}")

    def value(self, expression):
        """A scalar expression of vectors, such as v(vref)[0], printed back as a float."""
        # a fresh name each time, so a failed let can't leave an old value to print
        name = f"cuarta_value_{next(self._count)}"
        return self._read_one(self.run(f"let {name} = {expression}", f"print {name}"), name, f"print {expression}")

    def measure(self, analysis, name, recipe):
        """One .meas in control mode, read from its own output so a failed measure can't keep an old value."""
        command = f"meas {analysis} {name} {recipe}"
        return self._read_one(self.run(command), name, command)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.flush()
                self.process.stdin.close()
            except OSError:
                pass
            try:
                self.process.wait(10)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self._selector.close()
        self.process.stdout.close()
        self._close_log()

    def _close_log(self):
        if self.log:
            self.log.close()
            self.log = None

    def _read_one(self, text, name, command):
        try:
            found = read_values(text).get(name.lower(), [])
        except ValueError as error:
            raise NgspiceError(f"{command} gave no value: {error}") from None
        if len(found) != 1:
            raise NgspiceError(f"{command} gave {len(found)} values for {name}, expected one scalar")
        return found[0]

    def _send(self, commands):
        if self.process.poll() is not None:
            raise NgspiceError(f"ngspice has exited with code {self.process.returncode}")
        for command in commands:
            if "\n" in command:
                raise ValueError(f"one line a command: {command!r}")
        text = "".join(f"{command}\n" for command in commands)
        if self.log:
            self.log.write("".join(f"> {command}\n" for command in commands))
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except OSError:
            raise NgspiceError(f"ngspice died (exit code {self.process.wait()})") from None

    def _read_until(self, sentinel, commands):
        lines, polls = [], 0
        while True:
            while b"\n" in self._pending:
                raw, self._pending = self._pending.split(b"\n", 1)
                line = _PROMPT.sub("", raw.decode(errors="replace").rstrip("\r"))
                if self.log:
                    self.log.write(line + "\n")
                if line.strip() == sentinel:
                    return lines
                lines.append(line)
                if len(lines) > self.max_lines:
                    raise NgspiceError(f"{self.max_lines} lines without an answer to {'; '.join(commands)}")
            if not self._selector.select(self.poll_seconds):
                polls += 1
                if polls >= self.max_polls:
                    # a session that timed out can't be trusted again, and quit would wait for the analysis
                    self.process.kill()
                    raise NgspiceError(f"no output from ngspice in {polls} polls of {self.poll_seconds:g} s "
                                       f"while running {'; '.join(commands)}")
                continue
            polls = 0
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                tail = " | ".join(lines[-5:] + [self._pending.decode(errors="replace")])
                raise NgspiceError(f"ngspice died (exit code {self.process.wait()}) while running "
                                   f"{'; '.join(commands)}: {tail}")
            self._pending += chunk


class BenchEnvironmentError(Exception):
    pass


def bench_environment():
    """The folder, header, netlist, supply and temperature that signoff gives a command bench."""
    try:
        folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        supply, temperature = (float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"))
    except KeyError as error:
        raise BenchEnvironmentError(f"{error.args[0]} is not set") from None
    except ValueError as error:
        raise BenchEnvironmentError(str(error)) from None
    return folder, header, netlist, supply, temperature

import math
import os
import re
import subprocess
from pathlib import Path

PDK_MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

# the kit's models need HSPICE parameter rules, as signoff's own runs set them
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|could not find|"
                   r"unable to open|undefined parameter|too (few|many) parameters", re.I)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class SpiceError(RuntimeError):
    pass


def models(section, path=PDK_MODELS):
    """The cards of a section of the kit's model library, with whole paths.

    ngspice takes several seconds over a .lib call into the combined library, and well under one over the same cards
    written out, so the section is written out here.
    """
    found = re.search(rf"^\.lib {re.escape(section)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not found:
        raise SpiceError(f"{path} has no section {section}")
    lines = []
    for line in found[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if words[:1] == [".lib"]:
            lines += models(words[2], path.parent / words[1])
        elif words[:1] == [".include"]:
            lines.append(f'.include "{path.parent / words[1]}"')
        elif line.startswith("."):
            lines.append(line)
    return lines


def parse_values(lines, names):
    """{name: float} from the line 'result name=value ...'; a name that is missing, repeated or not a number fails."""
    found = [line.split() for line in lines if line.split()[:1] == ["result"]]
    if len(found) != 1:
        raise SpiceError(f"expected one result line, got {len(found)}")
    values = {}
    for word in found[0][1:]:
        name, _, text = word.partition("=")
        if name in values:
            raise SpiceError(f"{name} is given twice")
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise SpiceError(f"{name} is {text!r}, not a number")
        values[name] = float(text)
    if missing := [name for name in names if name not in values]:
        raise SpiceError(f"no value for {', '.join(missing)}")
    return values


class Session:
    """One ngspice process in pipe mode: the deck and its models are loaded once, then runs are steered from here."""

    def __init__(self, deck, folder, init=SPICEINIT):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(deck)
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
        self.folder = folder
        self.log = open(folder / "deck.log", "w")
        self.marker = 0
        # ngspice holds its answers in the pipe without line buffering, and writes its own files to its working folder
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", "deck.sp"], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
                                        env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
        try:
            self.run(["echo loaded"])
        except SpiceError as error:
            self.close()
            raise SpiceError(f"ngspice could not load {folder / 'deck.sp'}: {error}") from None

    def run(self, commands):
        """The lines that ngspice printed for these commands. An error among them raises."""
        self.marker += 1
        marker = f"@@done{self.marker}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"ngspice has ended, see {self.log.name}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                if errors := [text.strip() for text in lines if ERROR.search(text)]:
                    raise SpiceError(f"{errors[0]}, see {self.log.name}")
                return lines
            lines.append(line)
        raise SpiceError(f"ngspice ended before {marker}, see {self.log.name}")

    def measure(self, commands, names):
        """Runs the commands, then reads the named vectors; any error, or a measure that failed, raises."""
        echo = "echo result " + " ".join(f"{name}=$&{name}" for name in names)
        lines = self.run(["destroy all", *commands, echo])
        try:
            return parse_values(lines, names)
        except SpiceError as error:
            raise SpiceError(f"{error}, see {self.log.name}") from None

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, ValueError):
            pass
        self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

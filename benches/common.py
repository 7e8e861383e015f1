import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import header as corner_header  # noqa: E402

DONE = "cavquad_run_done"
KIT = ROOT / "build" / "kit" / "asap7_cells.sp"
KIT_CDL = ROOT / "build" / "kit" / "asap7_cells_cdl.sp"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small|"
                   r"interrupted due to error|Unable to open|no such command|Too (few|many) parameters|"
                   r"could not find a valid modelname|unknown subckt|redefinition of \.subckt", re.M)


class BenchError(Exception):
    pass


class Setup:
    """Where a bench runs: under signoff, from its variables, or by hand at a named corner."""

    def __init__(self, description):
        parser = argparse.ArgumentParser(description=description)
        parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
        parser.add_argument("--wire", type=float, default=None, help="wire-load multiplier, by hand only")
        parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
        self.args = parser.parse_args()
        self.corner = self.args.corner
        self.under_signoff = bool(os.environ.get("SIGNOFF_HEADER"))
        if self.under_signoff:
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            # ngspice runs in the deck's folder, so a folder given relative to here is made absolute
            self.dir = Path(self.args.dir or ROOT / "build" / "runs" / Path(sys.argv[0]).stem / self.corner).resolve()
            self.dir.mkdir(parents=True, exist_ok=True)
            self.header = self.dir / "header.spice"
            self.header.write_text(corner_header.header(self.corner, self.args.wire or 1.0))
            self.netlist = self.dir / "cells.spice"
            self.netlist.write_text("".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp"))))
            self.vdd = corner_header.CORNERS[self.corner][1]
            self._spiceinit()
        self.dir.mkdir(parents=True, exist_ok=True)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")

    def _spiceinit(self):
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise BenchError("PDK_ROOT is not set")
        init = self.dir / "spiceinit"
        init.mkdir(exist_ok=True)
        (init / ".spiceinit").write_text("\n".join(SPICEINIT + [f"osdi {root}/asap7/models/osdi/bsimcmg.osdi"]) + "\n")
        os.environ["SPICE_USERINIT_DIR"] = str(init)

    def kit_cells(self, *files, plain=()):
        """A file with the kit cells that the netlist and these files use and the netlist does not define.

        Cells named in plain are taken from the kit's CDL, without the extracted parasitics."""
        texts = [self.netlist.read_text()] + [Path(path).read_text() for path in files]
        used = [word for text in texts for word in re.findall(r"(?im)^x\S*\s.*?\s(\S+)\s*$", text.replace("\n+", " "))]
        names = {name.lower() for name in used if re.fullmatch(r"(?i)\w+_ASAP7_75t_[A-Z]+", name)}
        have = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", texts[0])}
        plain = {name.lower() for name in plain}
        blocks = {}
        for path, view in ((KIT, "extracted"), (KIT_CDL, "plain")):
            if not path.is_file():
                raise BenchError(f"{path} is missing: run make build")
            blocks[view] = {match[1].lower(): match[0]
                            for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n", path.read_text())}
        wanted, out = sorted(names), []
        while wanted:
            name = wanted.pop()
            if name in have:
                continue
            view = blocks["plain" if name in plain else "extracted"]
            if name not in view:
                raise BenchError(f"the kit has no cell {name}")
            have.add(name)
            out.append(view[name])
            wanted += [word.lower() for word in re.findall(r"(?im)^x\S*\s.*?\s(\S+)\s*$", view[name].replace("\n+", " "))]
        path = self.dir / "kit_cells.spice"
        path.write_text("* kit cells used by this bench\n" + "".join(out))
        return path


def run_ngspice(deck, path, log=None, minutes=None):
    """Run a deck written to path. The deck must echo DONE as its last control step."""
    path = Path(path)
    path.write_text(deck)
    log = Path(log) if log else path.with_suffix(".log")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, stdout=out, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    fatal = [line.strip() for line in text.split("\n") if FATAL.search(line)]
    if done.returncode != 0 or fatal or DONE not in text:
        reason = fatal[0] if fatal else f"exit code {done.returncode}" if done.returncode else "the run stopped before its end"
        raise BenchError(f"ngspice failed on {path.name}: {reason}; see {log}")
    return text


def read_run(path, stop):
    """A run's table, refused when the run ended before its stop time (ASAP7 runs can stop with exit code 0)."""
    import measure
    table = measure.read_table(path)
    if table["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{Path(path).name} ends at {table['time'][-1]:.4g} s, before the stop time {stop:.4g} s")
    return table


def cpu_seconds():
    """CPU time of this process and of the simulators it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figure(name, value):
    print(f"{name} = {value:.6g}")

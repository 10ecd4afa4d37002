"""Deck assembly and ngspice runs for the command benches."""

import dataclasses
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "omega_clock.spice"
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|doanalyses: .*failed|"
                     r"unable to open|no such command|undefined parameter|could not find a valid modelname")

NOISE = re.compile(r"(?im)^\s*noise\b")


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Setting:
    """Transient accuracy: ngspice's reltol and the cap on its time step."""
    reltol: float
    step: float

    def halved(self):
        return Setting(self.reltol / 2, self.step / 2)

    def option(self):
        return f".options reltol={self.reltol:.3g}"

    def tran(self, stop, step=None):
        """A tran line to stop, printing at step (the cap when None) with the step capped."""
        return f"tran {step or self.step:.3e} {stop:.3e} 0 {self.step:.3e}"


# Every deck that reads a pump charge, a PFD error below a picosecond or a spur runs at this setting. At the default
# reltol ngspice never cuts its step below the cap, so the cap decides how the PFD and pump edges are crossed.
CONVERGED = Setting(reltol=1e-3, step=5e-12)


def converged():
    """The converged setting, or half of it in both terms where OMEGA_SETTING=half (make loop-converge)."""
    choice = os.environ.get("OMEGA_SETTING", "converged")
    if choice not in ("converged", "half"):
        raise SimulationError(f"OMEGA_SETTING={choice!r} is neither converged nor half")
    return CONVERGED.halved() if choice == "half" else CONVERGED


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path


def corner(folder=None):
    """The corner that signoff hands to a command bench, with its runs in folder when one is given."""
    try:
        return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                      float(os.environ["SIGNOFF_TEMP"]), Path(folder or os.environ["SIGNOFF_DIR"]),
                      Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through signoff run or signoff sim") from None


def defined(netlist):
    """Names of the subcircuits that a netlist file defines, in lower case."""
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text())}


def run(where, name, body, control, minutes=30, transistors=True, blocks=None, setting=None):
    """Write NAME.sp in the corner's folder, run it, and return the log text. Any ngspice error raises. A behavioural
    deck (transistors=False) leaves out the corner's models and cells. Where blocks are named, the deck takes those
    the corner's netlist lacks from their schematics in circuits/ and leaves out the top-level wiring, which serves
    a configuration whose netlist holds one block alone. A setting adds its reltol; its step cap is the control's."""
    deck = where.folder / f"{name}.sp"
    log = where.folder / f"{name}.log"
    cells = []
    if transistors:
        cells = [f'.include "{where.header}"', f'.include "{where.netlist}"']
        if blocks is None:
            cells.append(f'.include "{TOP}"')
        else:
            have = defined(where.netlist)
            cells += [f'.include "{ROOT / "circuits" / f"{block}.spice"}"' for block in blocks if block not in have]
    # KLU solves the transistor decks about a tenth faster than Sparse 1.3 with the same waveforms (within nV over
    # 200 ns of the whole deck). It breaks .noise, so noise runs keep Sparse.
    solver = [".options klu"] if transistors and not NOISE.search(control) else []
    text = "\n".join([
        f"* {name} at {where.name}",
        *cells,
        *solver,
        *([setting.option()] if setting else []),
        body.strip(),
        ".control",
        "set num_threads=1",
        control.strip(),
        "quit",
        ".endc",
        ".end",
        "",
    ])
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=where.folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck.name} ran past {minutes} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0 or (bad := FAILURE.search(output)):
        reason = bad[0] if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationError(f"{deck.name} failed ({reason}); see {log}")
    return output


BAND_LINES = 7


def supply(decoupling=None):
    """VDD through the package resistance, with a decoupling capacitor where one is given (for example "1n")."""
    lines = ["vsupply supply 0 {vdd}", "rsupply supply vdd 0.2"]
    if decoupling:
        lines.append(f"csupply vdd 0 {decoupling}")
    return lines


def driven(name, value):
    """A source behind 1k on the named input, at a level or along a waveform (for example "pwl(...)")."""
    return [f"v{name} {name}_src 0 {value}", f"r{name} {name}_src {name} 1k"]


def enables(levels):
    """A source behind 1k for each named input, at VDD where its level is true and at 0 otherwise."""
    lines = []
    for name, level in levels.items():
        lines += driven(name, "{vdd}" if level else 0)
    return lines


def band_levels(band):
    """The thermometer code of a band: band0 to band(N-1) high, the rest low."""
    return {f"band{line}": int(line < band) for line in range(BAND_LINES)}


def band_steps(times, edge=100e-12):
    """Band lines that start low and rise one at a time, line k at times[k], so that one run steps through the
    bands. Lines without a time stay low."""
    lines = []
    for line in range(BAND_LINES):
        if line < len(times):
            at = times[line]
            lines += driven(f"band{line}", f"pwl(0 0 {at:.6e} 0 {at + edge:.6e} {{vdd}})")
        else:
            lines += driven(f"band{line}", 0)
    return lines


def band_alters(band, vdd):
    """Control lines that move the band sources of a running deck to another band."""
    return [f"alter vband{line} dc={vdd if line < band else 0}" for line in range(BAND_LINES)]


def ring_kick(instance, level):
    """Pull stage 1's input and output apart at the operating point, so that the ring starts the same way in every run."""
    return f".ic v({instance}.ring1)=0 v({instance}.ring2)={level:.4f}"

"""Loop benches: the phase margin of the V-to-I's and the integrator's loops by double injection.

    python3 -m redvane.loops vtoi|integrator

Each loop is broken inside its cell at a net that every path of the loop crosses. A voltage source in
series and a current source into the load side inject in turn, and Middlebrook's combination of the
two ratios gives the return ratio with the loading of both sides included.
"""

import dataclasses
import math
import os
import re
import sys
import time

import numpy as np

from . import bench
from . import rig
from . import trim as trimming
from .ngspice import SimulationError

LOOP_SUFFIX = "_LOOP"


class LoopError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Break:
    """Where a loop is cut: net inside cell, with devices moved from net to the load side."""
    cell: str
    net: str
    devices: tuple
    # the cell's instance in the bench, and the bench's node where net is a port of the cell
    instance: str
    port: str = ""

    @property
    def load(self):
        return self.net + LOOP_SUFFIX


# the V-to-I at its output device's gate, which only the main loop reaches
VTOI_BREAK = Break("rv_vtoi", "GATE", ("XMX",), "xvtoi")
# the integrator at its amplifier's output, the capacitor and the clamp switch on the load side
INTEGRATOR_BREAK = Break("rv_integrator", "VINT", ("XCI", "XMCL"), "xint", port="vint")


def _logical_lines(text):
    """The netlist's lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _device_nodes(tokens):
    """Indices of the node tokens of an instance line: all between the name and the model or subcircuit."""
    end = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    kind = tokens[0][0].lower()
    if kind == "x":
        return range(1, end - 1)
    if kind in "rcl":
        return range(1, 3)
    if kind == "m":
        return range(1, 5)
    raise LoopError(f"no rule for the nodes of device {tokens[0]}")


def break_loop(text, cut):
    """The netlist text with cut's loop broken and the two injection sources added inside the cell.

    The series source vloop runs from the load side (+) to the driving side (-), so v(load) - v(net) is
    the injected voltage and i(vloop) the current that flows on into the driving side. iloop pushes its
    current into the load side. Their AC amplitudes are the deck parameters loopv and loopi.
    """
    lines = _logical_lines(text)
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(cut.cell)}\s", line, re.I)), None)
    if start is None:
        raise LoopError(f"the netlist holds no subcircuit {cut.cell}")
    stop = next((i for i in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[i], re.I)), None)
    if stop is None:
        raise LoopError(f"subcircuit {cut.cell} has no .ends")
    body = lines[start:stop]
    if any(cut.load.lower() in line.lower().split() for line in body):
        raise LoopError(f"{cut.cell} already has a net {cut.load}")
    moved = set()
    for index in range(1, len(body)):
        tokens = body[index].split()
        if not tokens or tokens[0].upper() not in {device.upper() for device in cut.devices}:
            continue
        nodes = [i for i in _device_nodes(tokens) if tokens[i].upper() == cut.net.upper()]
        if not nodes:
            raise LoopError(f"{tokens[0]} in {cut.cell} does not touch {cut.net}")
        for i in nodes:
            tokens[i] = cut.load
        body[index] = " ".join(tokens)
        moved.add(tokens[0].upper())
    missing = {device.upper() for device in cut.devices} - moved
    if missing:
        raise LoopError(f"{cut.cell} has no device {', '.join(sorted(missing))}")
    body += [
        "* loop break of the phase-margin bench",
        f"vloop {cut.load} {cut.net} dc 0 ac {{loopv}}",
        f"iloop 0 {cut.load} dc 0 ac {{loopi}}",
    ]
    return "\n".join(lines[:start] + body + lines[stop:]) + "\n"


def double_injection(tv, ti):
    """Middlebrook's return ratio from the voltage ratio tv = -v(net)/v(load) and the current ratio
    ti = i(driving side)/i(load side)."""
    tv, ti = np.asarray(tv, complex), np.asarray(ti, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop):
    """Unity-gain frequency and phase margin (degrees) of a return ratio.

    The margin is read where the magnitude falls through 1 above its peak, interpolated in log frequency.
    The phase is taken in the turn that puts it within 180 degrees of zero at the peak, and must lie
    within 90 degrees of zero there, as it does in a negative-feedback loop. An integrator's loop also
    rises through 1 at low frequency, with its phase leading by up to 90 degrees. A loop whose magnitude
    rises through 1 again above the falling crossing is refused.
    """
    frequency = np.asarray(frequency, float)
    loop = np.asarray(loop, complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or len(frequency) < 3:
        raise LoopError("a loop needs equal-length frequency and loop-gain vectors of three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise LoopError("the loop gain holds a value that is not a number")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError("the frequencies must be positive and rising")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 1:
        raise LoopError(f"the loop gain peaks at {magnitude[peak]:.3g}, below 1")
    phase -= 360.0 * math.floor((phase[peak] + 180.0) / 360.0)
    if abs(phase[peak]) > 90:
        raise LoopError(f"the loop's phase is {phase[peak]:.1f} degrees where its gain peaks, so the feedback is not negative")
    below = peak + np.nonzero(magnitude[peak:] < 1)[0]
    if len(below) == 0:
        raise LoopError(f"the loop gain stays above 1 up to {frequency[-1]:g} Hz")
    after = below[0]
    if np.any(magnitude[after:] >= 1):
        again = frequency[after + np.nonzero(magnitude[after:] >= 1)[0][0]]
        raise LoopError(f"the loop gain rises through 1 again at {again:g} Hz")
    low, high = after - 1, after
    share = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    log_unity = math.log(frequency[low]) + share * (math.log(frequency[high]) - math.log(frequency[low]))
    phase_unity = phase[low] + share * (phase[high] - phase[low])
    return math.exp(log_unity), 180.0 + phase_unity


# AC sweep of every injection
SWEEP = "ac dec 40 10 1g"
# VCM's level in the loop benches, from VREFP
REFERENCE_V = 1.1
# the DC hold from VINT to VREFN opens above about 1 Hz, so the sweep sees the loops closed by the circuit alone
HOLD_HENRY = 1e9


def wire_lines(nodes):
    """The top level's estimated wire loads and straps on the given nodes, with the top's supplies as the
    bench's ground and vdda."""
    kept = []
    for line in (rig.ROOT / "spice/rv_wires.spice").read_text().splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0] not in "xr":
            continue
        node_count = 2
        mapped = [{"vss": "0", "vdda": "vdda"}.get(token.lower(), token.lower()) for token in tokens[1:1 + node_count]]
        if all(node == "0" or node in nodes for node in mapped):
            kept.append(" ".join([tokens[0], *mapped, *tokens[1 + node_count:]]).split("$")[0].rstrip())
    if not kept:
        raise LoopError("spice/rv_wires.spice gave no wire loads")
    return kept


def deck(header, netlist):
    """The excitation path as the analog top wires it: rv_bias from 10 uA, the integrator, the V-to-I and the
    bridge on their straps into the coil, with the top's wire loads. Every control pin is static here, so
    levels through 1 kohm stand in for the level shifters' outputs. The parameter delta sets VINT - VCM at
    DC, and with it the coil current."""
    controls = ["en", "refsel", "clamp", "dir"] + [f"ipk{bit}" for bit in range(rig.CODE_BITS)]
    top = [
        "* static control levels in the 3.3 V domain",
        *(line for name in controls for line in (
            f"v{name}_host {name}_host 0 {{{name}*vdd}}",
            f"r{name}_host {name}_host {name}_hv 1k")),
        "xbias vdda 0 en_hv ibias ib_int ib_vtoi ib_pre ib_cmp rv_bias",
        "xint vdda 0 en_hv ib_int vrefp vrefn refsel_hv clamp_hv vcm vint rv_integrator",
        "xvtoi vdda vss_exc en_hv ib_vtoi vint vcm " + " ".join(f"ipk{bit}_hv" for bit in reversed(range(rig.CODE_BITS)))
        + " sink rv_vtoi",
        "xbridge vdda_exc vss_exc en_hv dir_hv sink exc_p exc_n rv_hbridge",
    ]
    nodes = {token.lower() for line in top if line.startswith("x") for token in line.split()[1:-1]}
    nodes |= {"vdda_exc", "vss_exc"}
    lines = [
        "* redvane loop bench",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".param loopv=1 loopi=0 delta=0 en=1 refsel=1 clamp=0 dir=1",
        ".param " + " ".join(f"ipk{bit}=0" for bit in range(rig.CODE_BITS)),
        "* A 1 Tohm shunt on every node keeps each fresh operating point from diverging; without it the point",
        "* at gain code 0 and 10.5 mA failed at slow_cold.",
        ".options rshunt=1e12",
        "",
        "* supplies, and the host's VREFP",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        f"vrefp refp_src 0 {REFERENCE_V}",
        "rrefp refp_src vrefp 1k",
        "crefp_host vrefp 0 100n",
        "* VREFN follows VINT less delta at DC. The integrator holds VCM, the midpoint of the references, at",
        "* its other input, so VREFN settles at VREFP and VINT at VCM + delta through the amplifier's own",
        "* DC loop. A hold that forced VINT from a source fought the amplifier's output, and its operating",
        "* points failed at typical.",
        "crefn_host vrefn 0 100n",
        f"lhold vint hold_l {HOLD_HENRY:g}",
        "vhold hold_l vrefn {delta}",
        "* host bias of 10 uA, 10 Mohm output resistance",
        "iibias vdda ibias 10u",
        "rbias ibias 0 10meg",
        "",
        *top,
        "",
        "* the top's wire loads and straps",
        *wire_lines(nodes),
        "",
        "* coil of 20 ohm and 2 uH, with an ammeter",
        "lcoil exc_p coil_m 2u",
        "rcoil coil_m coil_i 20",
        "vcoil coil_i exc_n 0",
        ".end",
    ]
    return "\n".join(lines)


class Loop:
    """The loop bench of one die: the deck loaded in a session, and each operating point's injections.

    A point's DC conditions are deck parameters, set with alterparam and reset. The two injections of a
    point differ only in AC amplitudes, which alter sets, because each AC run computes its own operating
    point and a reset between them would double the cost. The next reset restores the deck's amplitudes.

    From scratch, the operating point of these decks converged or failed as the coil current moved by
    0.1%, and an AC run's own operating point could fail where op had just converged. anchor() reloads
    the deck with a .nodeset of every node from a converged point, after which every nearby point
    converged, in a quarter of the time.
    """

    def __init__(self, session, text, cut, temp, vdd, vddd, name):
        self.session, self.text, self.cut = session, text, cut
        self.plain = text
        self.temp, self.vdd, self.vddd, self.name = temp, vdd, vddd, name
        self.params = {}
        self.points = 0
        self.anchored = None
        session.command("remcirc")
        session.load(text)

    def nodes(self):
        """The vectors of the driving side and the load side of the break, and the series source."""
        x = self.cut.instance
        net = f"v({self.cut.port})" if self.cut.port else f"v({x}.{self.cut.net.lower()})"
        return net, f"v({x}.{self.cut.load.lower()})", f"v.{x}.vloop", f"i.{x}.iloop"

    def setup(self, **params):
        """Load the point's parameters; returns the commands."""
        self.params.update(params)
        commands = [f"alterparam {name}={value:.12g}" for name, value in {**self.params, "vdd": self.vdd, "vddd": self.vddd}.items()]
        commands += ["reset", f"option temp={self.temp}"]
        for command in commands:
            self.session.command(command)
        return commands

    def operating_point(self, **params):
        """Solve the point from the last anchor, and anchor the deck to it. A failed solve is tried again
        with delta nudged by a fraction of a millivolt. Failing that, the point is reached in steps from
        the anchor: the clamp and each code bit one at a time at the anchor's delta, then delta in halved
        steps."""
        self._reach({**self.params, **params}, 0)

    def _reach(self, target, halvings):
        for nudge in NUDGES_V:
            try:
                self._solve({**target, "delta": target["delta"] + nudge})
                return
            except SimulationError as error:
                failure = error
        start = self.anchored
        if start is None:
            raise failure
        differing = [key for key in target if key != "delta" and start.get(key) != target[key]]
        if differing:
            if len(differing) == 1 and start["delta"] == target["delta"]:
                raise SimulationError(f"no operating point at {target}, even one step from the converged {start}: {failure}")
            step = {**start, differing[0]: target[differing[0]]} if len(differing) > 1 else {**target, "delta": start["delta"]}
            print(f"operating point by continuation through {step}", flush=True)
            self._reach(step, halvings)
        else:
            if halvings >= CONTINUATION_STEPS:
                raise failure
            middle = {**target, "delta": (start["delta"] + target["delta"]) / 2}
            print(f"operating point by continuation through delta = {middle['delta']:.4f} V", flush=True)
            self._reach(middle, halvings + 1)
        self._reach(target, halvings + 1 if not differing else halvings)

    def _solve(self, params):
        self.setup(**params)
        output = self.session.command("op")
        if any("transient op" in line.lower() for line in output):
            raise SimulationError("the operating point converged only through the transient fallback")
        names = self.session.vector_names()
        self.coil = 1e3 * float(self.session.vector("vcoil#branch")[0]) if "vcoil#branch" in names else None
        self.anchor()

    def anchor(self):
        """Reload the deck with the present operating point as a .nodeset."""
        names = [name for name in self.session.vector_names() if "#" not in name and not name.startswith("@")
                 and name != "v-sweep"]
        if not names:
            raise SimulationError("no operating point to anchor the deck to")
        nodeset = ".nodeset " + " ".join(f"v({name})={float(self.session.vector(name)[0]):.9g}" for name in names)
        self.text = self.plain.rsplit(".end", 1)[0] + "* the last anchor's operating point\n" + nodeset + "\n.end"
        self.session.command("remcirc")
        self.session.load(self.text)
        self.anchored = dict(self.params)

    def coil_ma(self):
        """The coil current of the last operating point."""
        if self.coil is None:
            raise SimulationError("the deck has no coil ammeter vcoil")
        return self.coil

    def injections(self):
        """The commands of both injections, each followed by the ratio it gives."""
        net, load, source, current = self.nodes()
        return [(SWEEP, f"-{net}/{load}"),
                (f"alter @{source}[acmag]=0", None), (f"alter @{current}[acmag]=1", None),
                (SWEEP, f"i({source})/(1 - i({source}))")]

    def loop_gain(self):
        """Both injections at the last point; returns the frequencies and the return
        ratio, and leaves a batch deck that reruns the point."""
        commands = self.setup()
        ratios = []
        for command, ratio in self.injections():
            if command.startswith("ac "):
                output = self.session.run(command)
                if any("transient op" in line.lower() for line in output):
                    raise SimulationError("the operating point converged only through the transient fallback")
                self.session.command(f"let ratio = {ratio}")
                frequency = self.session.complex_vector("frequency").real
                ratios.append(self.session.complex_vector("ratio"))
            else:
                self.session.command(command)
        self.keep(commands)
        return frequency, double_injection(*ratios)

    def margin(self):
        return phase_margin(*self.loop_gain())

    def keep(self, commands):
        self.points += 1
        control = [".control", *(f"pre_osdi {path}" for path in bench.osdi_models()), "set num_threads=1", *commands]
        for command, ratio in self.injections():
            control.append(command)
            if ratio:
                control.append(f"let ratio = {ratio}")
        control += ["let loop = (ac1.ratio*ac2.ratio - 1)/(ac1.ratio + ac2.ratio + 2)", "print vdb(loop) 180*cph(loop)/pi > loop.txt", ".endc"]
        body = self.text.rsplit(".end", 1)[0]
        with open(f"{self.name}_point{self.points}.sp", "w") as handle:
            handle.write(body + "\n".join(control) + "\n.end\n")


def set_code(loop, code):
    loop.params.update({f"ipk{bit}": value for bit, value in enumerate(rig.bits(code))})


# From scratch about one operating point in five failed at typical, at deltas that converged 2 mV away.
# A failed point is tried again at these offsets of delta (a few uA of coil current), then by halvings
# of its step in delta from the last converged point.
NUDGES_V = (0.0, 2e-4, -2e-4, 5e-4)
CONTINUATION_STEPS = 4
# The first operating point of a deck is solved at the middle code with the clamp closed, the one that
# converged from scratch at every corner, and the others are reached from it.
START = {"clamp": 1, "delta": 0.0}


def start(loop):
    set_code(loop, trimming.MIDDLE)
    loop.operating_point(**START)


# coil currents of the ramp (mA) at the fixed codes, and at the die's own code, which the trim holds to 10 mA peak
RAMP_MA = (0.5, 5.0, 10.5)
TRIMMED_RAMP_MA = (0.5, 5.0, 10.0)
FIXED_CODES = (0, 32, 63)
# VINT is moved until the coil carries the target within this share
CURRENT_TOLERANCE = 0.01
HOLD_PASSES = 6
# a first guess of VINT above VCM: about 20 mS from VINT to the coil
GUESS_V_PER_MA = 0.05


def hold_for(loop, target_ma, known):
    """Set delta so that the coil carries target_ma, by the secant of coil current against delta. known
    holds (delta, current) pairs of the same code, which give the first guess; the new pairs are added."""
    if len(known) >= 2:
        (d0, i0), (d1, i1) = known[-2:]
        delta = d1 + (target_ma - i1) * (d1 - d0) / (i1 - i0)
    else:
        delta = known[-1][0] + GUESS_V_PER_MA * (target_ma - known[-1][1])
    for _ in range(HOLD_PASSES):
        loop.operating_point(delta=delta)
        current = loop.coil_ma()
        known.append((loop.params["delta"], current))
        if abs(current - target_ma) <= CURRENT_TOLERANCE * target_ma:
            return current
        (d0, i0), (d1, i1) = known[-2:]
        if i1 == i0:
            raise LoopError(f"the coil current does not follow VINT near delta = {d1:.4f} V")
        delta = d1 + (target_ma - i1) * (d1 - d0) / (i1 - i0)
    raise LoopError(f"VINT found no coil current of {target_ma} mA in {HOLD_PASSES} passes (last {known[-1][1]:.4f} mA)")


def report(loop, label, **figures):
    frequency, margin = loop.margin()
    print(f"{label}: unity gain at {frequency / 1e6:.2f} MHz, {margin:.1f} degrees", flush=True)
    for name, value in figures.items():
        bench.say(name, value)
    bench.say("f_unity_mhz", frequency / 1e6)
    bench.say("pm_deg", margin)


def valley(loop):
    """The coil current with VINT at VCM, the first pair of a code's secant."""
    loop.operating_point(delta=0)
    return [(loop.params["delta"], loop.coil_ma())]


def vtoi(corner):
    """The V-to-I's loop at gain codes 0, 32 and 63 over the ramp, and at the die's own trim code."""
    die = bench.open_die(corner, log_name="trim.log")
    result = trimming.trim_ipk(die, vddd=1.2, log=lambda line: print(line, flush=True))
    bench.say("trim_ipk", result.ipk_code)
    netlist = corner.folder / "loop_cells.spice"
    netlist.write_text(break_loop(corner.netlist.read_text(), VTOI_BREAK))
    text = deck(corner.header, netlist)
    (corner.folder / "loop_vtoi.sp").write_text(text)
    loop = Loop(die.session, text, VTOI_BREAK, corner.temp, corner.vdd, corner.vddd, "loop_vtoi")
    start(loop)
    loop.params.update(clamp=0)
    points = [(code, RAMP_MA) for code in FIXED_CODES] + [(result.ipk_code, TRIMMED_RAMP_MA)]
    for code, targets in points:
        set_code(loop, code)
        known = valley(loop)
        for target in targets:
            current = hold_for(loop, target, known)
            report(loop, f"gain code {code} at {current:.2f} mA", code=code, iout_ma=current)


def integrator(corner):
    """The integrator's loop with the V-to-I as its load: clamped, and ramping over the ramp's currents."""
    os.chdir(corner.folder)
    session = bench.new_session(corner, "loop.log")
    netlist = corner.folder / "loop_cells.spice"
    netlist.write_text(break_loop(corner.netlist.read_text(), INTEGRATOR_BREAK))
    text = deck(corner.header, netlist)
    (corner.folder / "loop_int.sp").write_text(text)
    loop = Loop(session, text, INTEGRATOR_BREAK, corner.temp, corner.vdd, corner.vddd, "loop_int")
    start(loop)
    for code in FIXED_CODES:
        set_code(loop, code)
        loop.params.update(clamp=0)
        known = valley(loop)
        for target in RAMP_MA:
            current = hold_for(loop, target, known)
            report(loop, f"ramping, gain code {code} at {current:.2f} mA", clamped=0, code=code, iout_ma=current)
        loop.operating_point(clamp=1, delta=0)
        current = loop.coil_ma()
        report(loop, f"clamped, gain code {code}, coil {current:.3f} mA", clamped=1, code=code, iout_ma=current)


BENCHES = {"vtoi": vtoi, "integrator": integrator}


def main(argv=sys.argv[1:]):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m redvane.loops {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    corner = bench.Corner()
    started = time.process_time()
    try:
        BENCHES[argv[0]](corner)
    except (SimulationError, LoopError, trimming.TrimError) as error:
        print(f"Error: {error}", flush=True)
        return 1
    print(f"{time.process_time() - started:.1f} s of CPU", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

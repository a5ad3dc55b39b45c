from dataclasses import dataclass

from .cells import LOADS, SLEWS

# The kit's slew is the 20% to 80% time, so a straight ramp over the full
# swing lasts slew / 0.6.
RAMP_PER_SLEW = 1 / 0.6
START = 50e-12  # ramp start after the .ic operating point
PIN_SLEW = 0.0966  # ns, a kit index point, for pin capacitance
SETTLE = 1e-9  # after a quiet edge
PULL = 10e3  # ohms to the far rail in disable runs
OPTIONS = ".option klu method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-12"
DONE = "characterise done"


def number(value: float) -> str:
    return f"{value:.6g}"


def level(value) -> str:
    return "{vdd}" if value else "0"


def ramp_time(slew_ns: float) -> float:
    return slew_ns * 1e-9 * RAMP_PER_SLEW


def stop_time(corner, slew_ns, load_pf, ohms=40e3):
    return START + ramp_time(slew_ns) + SETTLE + load_pf * 1e-12 * ohms * (1.2 / corner.vdd) ** 2


def header(title, cell, corner, netlist):
    return [
        f"* {title}: {cell.name} at {corner.name}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {number(corner.temp)}",
        f".param vdd={number(corner.vdd)} ramp={number(ramp_time(PIN_SLEW))} load={number(LOADS[0] * 1e-12)}",
        f".include {netlist}",
        OPTIONS,
    ]


def run_lines(slew_ns, load_pf, stop):
    step = min(1e-12 + ramp_time(slew_ns) / 200, 5e-12)
    return [
        f"alterparam ramp={number(ramp_time(slew_ns))}",
        f"alterparam load={number(load_pf * 1e-12)}",
        "reset",
        f"tran {number(step)} {number(stop)} 0 {number(step * 5)}",
    ]


def energy_lines(tag, supply, stop, vdd):
    # supply energy over the run, less the leakage current before and after the edge
    return [
        f"meas tran charge_{tag} integ i({supply}) from=0 to={number(stop)}",
        f"meas tran before_{tag} find i({supply}) at=0",
        f"meas tran after_{tag} find i({supply}) at={number(stop * 0.999)}",
        f"let energy_{tag} = -{number(vdd)} * (charge_{tag} - (before_{tag} + after_{tag}) / 2 * {number(stop)})",
        f"print energy_{tag}",
    ]


# ONE COPY OF THE CELL
@dataclass(frozen=True)
class Copy:
    suffix: str
    state: dict  # inputs and Y before any edge
    pin: str = ""  # the input that switches, if any
    initial: bool = True  # set Y and the keeper by .ic

    def node(self, name: str) -> str:
        return f"{name.lower()}{self.suffix}"

    def lines(self, cell):
        supply, ground, output = self.node("vdd"), self.node("vss"), self.node("y")
        pins = " ".join(self.node(pin) for pin in cell.inputs)
        lines = [
            f"vvdd{self.suffix} {supply} 0 {{vdd}}",
            f"vvss{self.suffix} {ground} 0 0",
            f"xdut{self.suffix} {pins} {output} {supply} {ground} {cell.name}",
            f"cload{self.suffix} {output} 0 {{load}}",
        ]
        for pin in cell.inputs:
            before = self.state[pin]
            if pin == self.pin:
                lines.append(
                    f"v{self.node(pin)} {self.node(pin)} 0 pwl(0 {level(before)} {number(START)} {level(before)} "
                    f"{{{number(START)}+ramp}} {level(1 - before)})"
                )
            else:
                lines.append(f"v{self.node(pin)} {self.node(pin)} 0 {level(before)}")

        value = self.state["Y"]
        if value is not None and self.initial:
            nodes = [f"v({output})={level(value)}"]
            nodes += [f"v(xdut{self.suffix}.{net})={level(inner)}" for net, inner in cell.inner(self.state).items()]
            lines.append(".nodeset " + " ".join(nodes))
            lines.append(".ic " + " ".join(nodes))
        return lines


# ARC DECK
def arc_deck(cell, corner, netlist, arc):
    """Delay, slew and energy of one arc over the 4 by 4 grid, one transient a point."""
    # A disabled output is held by the pull resistor alone, so its operating
    # point needs no .ic, and one would leave it off its true level at t = 0.
    disable = arc.kind == "three_state_disable"
    dut = Copy("", arc.before, arc.pin, initial=not disable)
    lines = header("arc " + arc.name, cell, corner, netlist) + dut.lines(cell)
    rail = "vvdd" if arc.before["Y"] else "vvss"  # the driver's rail in a disable run
    supply = "vvdd"
    if disable:
        far = "vss" if arc.before["Y"] else "vdd"
        lines.append(f"rpull y {far} {number(PULL)}")

        # The pull resistor draws from the driver until it turns off, which is
        # no energy of the cell's own, so a second copy with the load alone
        # gives the energy.
        quiet = Copy("_energy", arc.before, arc.pin)
        lines += quiet.lines(cell)
        supply = f"vvdd{quiet.suffix}"
    lines += [".control", "set noaskquit"]

    vdd = corner.vdd
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            stop = stop_time(corner, slew, load, cell.tail_ohms)
            tag = f"{i}_{j}"
            lines += run_lines(slew, load, stop)
            trig = f"trig v({arc.pin.lower()}) val={number(vdd / 2)} {arc.edge}=1"
            if disable:
                # the driver's current falls from its value before the edge
                lines += [
                    f"meas tran on_{tag} find i({rail}) at={number(START)}",
                    f"let off_{tag} = 0.1 * on_{tag}",
                    f"let upper_{tag} = 0.8 * on_{tag}",
                    f"let lower_{tag} = 0.2 * on_{tag}",
                    f"meas tran delay_{tag} {trig} targ i({rail}) val=$&off_{tag} cross=1",
                    f"meas tran slew_{tag} trig i({rail}) val=$&upper_{tag} cross=1 "
                    f"targ i({rail}) val=$&lower_{tag} cross=1",
                ]
            else:
                first, second = (0.2, 0.8) if arc.output == "rise" else (0.8, 0.2)
                lines += [
                    f"meas tran delay_{tag} {trig} targ v(y) val={number(vdd / 2)} {arc.output}=1",
                    f"meas tran slew_{tag} trig v(y) val={number(first * vdd)} {arc.output}=1 "
                    f"targ v(y) val={number(second * vdd)} {arc.output}=1",
                ]
            lines += energy_lines(tag, supply, stop, vdd)
    lines += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def arc_names():
    grid = [f"{i}_{j}" for i in range(len(SLEWS)) for j in range(len(LOADS))]
    names = [f"{kind}_{tag}" for tag in grid for kind in ("delay", "slew", "energy", "charge", "before", "after")]
    return names


# PIN DECK
def pin_copies(cell):
    """Every single-input edge from every legal held state, for pin capacitance."""
    copies = []
    for inputs in cell.input_states():
        for value in cell.stored(inputs):
            for pin in cell.inputs:
                after = dict(inputs)
                after[pin] = 1 - inputs[pin]
                if not cell.is_legal(after):
                    continue
                state = dict(inputs, Y=value)
                copies.append(Copy(f"_{len(copies)}", state, pin))
    return copies


def pin_deck(cell, corner, netlist, select=None, leakage=True):
    """Input charge of every legal edge, quiet-edge energy at each slew, and leakage.

    select takes some of the pin copies by index, with their quiet edges, and
    leakage=False leaves the leakage copies out, so that a large cell can run as
    several small decks. The copies, quiet edges and leakage states returned are
    always the whole cell's, so that the names of the measurements do not change.
    """
    copies = pin_copies(cell)
    quiet = {arc.name.lower(): quiet_copy(copies, arc) for arc in cell.quiet}
    leak = [Copy(f"_s{index}", dict(zip(cell.inputs, state[:-1]), Y=state[-1])) for index, state in enumerate(cell.states)]
    chosen = list(range(len(copies))) if select is None else list(select)
    timed = [copies[index] for index in chosen]
    quiet_timed = {name: copy for name, copy in quiet.items() if any(copy is other for other in timed)}
    three_state = cell.three_state and select is None
    lines = header("pins, quiet edges and leakage", cell, corner, netlist)
    for copy in timed + (leak if leakage else []):
        lines += copy.lines(cell)
    if three_state:
        lines += output_copy_lines(cell)
    lines += [".control", "set noaskquit", "op"]

    vdd = corner.vdd
    for index, copy in enumerate(leak if leakage else []):
        terms = [f"{number(vdd)} * i(vvdd{copy.suffix})"]
        terms += [f"{number(vdd)} * i(v{copy.node(pin)})" for pin in cell.inputs if copy.state[pin]]
        lines += [f"let leakage_{index} = -({' + '.join(terms)})", f"print leakage_{index}"]

    # input charge at one slew
    if timed:
        stop = START + ramp_time(PIN_SLEW) + SETTLE
        lines += run_lines(PIN_SLEW, LOADS[0], stop)
        for index in chosen:
            source = f"v{copies[index].node(copies[index].pin)}"
            lines += [f"meas tran pin_{index} integ i({source}) from=0 to={number(stop)}"]
        if three_state:
            lines += [f"meas tran output_charge integ i(vyoff) from=0 to={number(stop)}"]

    # quiet edges at every slew
    if quiet_timed:
        for i, slew in enumerate(SLEWS):
            stop = START + ramp_time(slew) + SETTLE
            lines += run_lines(slew, LOADS[0], stop)
            for name, copy in quiet_timed.items():
                lines += energy_lines(f"{name}_{i}", f"vvdd{copy.suffix}", stop, vdd)
    lines += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines) + "\n", copies, quiet, leak


def pin_names(cell, select=None, leakage=True):
    """The measurements of one pin deck, as pin_deck makes it."""
    copies = pin_copies(cell)
    chosen = list(range(len(copies))) if select is None else list(select)
    names = [f"leakage_{index}" for index in range(len(cell.states))] if leakage else []
    names += [f"pin_{index}" for index in chosen]
    if cell.three_state and select is None:
        names.append("output_charge")
    for arc in cell.quiet:
        if any(quiet_copy(copies, arc) is copies[index] for index in chosen):
            for i in range(len(SLEWS)):
                names += [f"{kind}_{arc.name.lower()}_{i}" for kind in ("energy", "charge", "before", "after")]
    return names


def quiet_copy(copies, arc):
    for copy in copies:
        if copy.pin == arc.pin and copy.state == arc.before:
            return copy
    raise ValueError(f"no pin run matches the quiet edge {arc.name}")


def output_copy_lines(cell):
    """The three-state output driven by a ramp while the cell is off."""
    state = cell.off_state()
    lines = [
        "vvddoff vddoff 0 {vdd}",
        "vvssoff vssoff 0 0",
        f"xoff {' '.join(pin.lower() + 'off' for pin in cell.inputs)} yoff vddoff vssoff {cell.name}",
        f"vyoff yoff 0 pwl(0 0 {number(START)} 0 {{{number(START)}+ramp}} {{vdd}})",
    ]
    lines += [f"v{pin.lower()}off {pin.lower()}off 0 {level(state[pin])}" for pin in cell.inputs]
    return lines

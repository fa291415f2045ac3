import dataclasses

import cells
from session import Session, SpiceError, models

START = 20e-12
WINDOW = 2e-9
ATTEMPTS = 3
SETTLED = 0.01
OPTIONS = "klu method=gear reltol=1e-4 chgtol=1e-16 trtol=1"
EDGES = ("fall", "rise")


def node(port):
    return port.lower()


def deck(cell, corner, netlist):
    """The cell with a source on every port and a capacitor on every output."""
    lines = [f"* {cell.name} at {corner.name}, a bench of char/characterise.py",
             *models(corner.process),
             f".temp {corner.temp:g}",
             f".option {OPTIONS}",
             f'.include "{netlist}"',
             f"xdut {' '.join(map(node, cell.ports))} {cell.name}"]
    for port in cell.ports:
        if port in cells.SUPPLIES:
            volts = corner.vdd if cells.SUPPLIES[port] == "power" else 0.0
            lines.append(f"v{node(port)} {node(port)} 0 {volts:g}")
    lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += [f"cload_{node(pin)} {node(pin)} 0 1f" for pin in cell.outputs]
    return "\n".join([*lines, ".end", ""])


def ramp(slew):
    """Length of a straight rail-to-rail ramp whose 20 % to 80 % time, derated, is the slew."""
    return slew * cells.SLEW_DERATE / (cells.SLEW_UPPER - cells.SLEW_LOWER)


def held(pin, volts):
    return f"alter @v{node(pin)}[pwl] = [ 0 {volts:.6g} 1 {volts:.6g} ]"


def edge(pin, rising, slew, vdd):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return f"alter @v{node(pin)}[pwl] = [ 0 {low:.6g} {START:.6g} {low:.6g} {START + ramp(slew):.6g} {high:.6g} ]"


def supplies(cell):
    return [port for port in cell.ports if cells.SUPPLIES.get(port) == "power"]


def charge_measures(sources, stop):
    """The charge that each source delivered, less its standing current, comes from these two measures."""
    lines = []
    for source in sources:
        lines += [f"meas tran q_{source} integ i(v{source}) from=0 to={stop:.6g}",
                  f"meas tran i_{source} find i(v{source}) at={stop - 1e-12:.6g}"]
    return lines


def delivered(values, source, stop):
    return -(values[f"q_{source}"] - values[f"i_{source}"] * stop)


def transient(commands, stop, slew):
    step = max(min(ramp(slew) / 10, 5e-12), 0.2e-12)
    return [*commands, f"tran {step / 10:.4g} {stop:.6g} 0 {step:.4g}"]


@dataclasses.dataclass
class Point:
    delay: float
    slew: float
    energy: float
    charge: float


def switch(session, cell, corner, pin, output, rising_in, rising_out, slew, load):
    """One input edge at one slew and load: delay, output slew, internal energy and the input's charge."""
    vdd = corner.vdd
    half, lower, upper = (vdd * share for share in (cells.OUTPUT_THRESHOLD, cells.SLEW_LOWER, cells.SLEW_UPPER))
    way_in, way_out = ("rise" if rising_in else "fall"), ("rise" if rising_out else "fall")
    first, last = (lower, upper) if rising_out else (upper, lower)
    sources = [node(port) for port in supplies(cell)] + [node(pin)]
    window = WINDOW
    for _ in range(ATTEMPTS):
        stop = START + ramp(slew) + window
        commands = transient([edge(pin, rising_in, slew, vdd), f"alter cload_{node(output)} = {load:.6g}"], stop, slew)
        commands += [f"meas tran delay trig v({node(pin)}) val={vdd * cells.INPUT_THRESHOLD:.6g} {way_in}=1 "
                     f"targ v({node(output)}) val={half:.6g} {way_out}=1",
                     f"meas tran slew trig v({node(output)}) val={first:.6g} {way_out}=1 targ v({node(output)}) val={last:.6g} {way_out}=1",
                     f"meas tran final find v({node(output)}) at={stop - 1e-12:.6g}",
                     *charge_measures(sources, stop)]
        names = ["delay", "slew", "final", *(f"{kind}_{source}" for source in sources for kind in ("q", "i"))]
        values = session.measure(commands, names)
        if abs(values["final"] - (vdd if rising_out else 0.0)) < SETTLED * vdd:
            break
        window *= 2
    else:
        raise SpiceError(f"{cell.name} at {corner.name}: {output} has not settled {(stop - START) * 1e9:.3g} ns after {pin} "
                         f"{way_in}s at slew {slew * 1e12:.4g} ps and load {load * 1e15:.4g} fF")
    if values["slew"] <= 0:
        raise SpiceError(f"{cell.name} at {corner.name}: a slew of {values['slew']:.4g} s from {pin} {way_in} to {output} {way_out}")
    supplied = sum(delivered(values, node(port), stop) for port in supplies(cell)) * vdd
    energy = supplied - load * vdd ** 2 / 2
    return Point(values["delay"], values["slew"], energy, abs(delivered(values, node(pin), stop)))


def side_levels(cell, pin, output, code):
    """Levels of the other inputs under which the output follows pin: the code's select levels, then the rest."""
    levels = cell.select_levels(code)
    others = [other for other in cell.inputs if other != pin and other not in levels]
    for state in cells.input_states(cell):
        if all(state[key] == value for key, value in levels.items()):
            low = cells.evaluate(cell.functions[output], state | {pin: 0})
            high = cells.evaluate(cell.functions[output], state | {pin: 1})
            if low != high:
                return levels | {other: state[other] for other in others}
    raise ValueError(f"{cell.name}: {output} does not follow {pin} at code {code}")


def timing_job(cell, corner, netlist, code, folder):
    """Delay, slew and energy tables of every arc at one select code, with the input pins' charge."""
    results = {"tables": {}, "charges": {}}
    with Session(deck(cell, corner, netlist), folder) as session:
        for pin in cell.arc_inputs:
            for output in cell.outputs:
                levels = side_levels(cell, pin, output, code)
                session.run([held(other, level * corner.vdd) for other, level in levels.items()])
                positive = cells.sense(cell, output, pin) == "positive_unate"
                for rising_in in (False, True):
                    rising_out = rising_in == positive
                    grid = [[switch(session, cell, corner, pin, output, rising_in, rising_out, slew * 1e-9, load * 1e-12)
                             for load in cells.LOADS_PF] for slew in cells.SLEWS_NS]
                    results["tables"][pin, output, EDGES[rising_out]] = {
                        kind: [[getattr(point, kind) for point in row] for row in grid] for kind in ("delay", "slew", "energy")}
                    # capacitance at a middle slew and the lightest load
                    results["charges"][pin, EDGES[rising_in]] = grid[2][0].charge / corner.vdd
    return results


def static_job(cell, corner, netlist, folder):
    """Leakage in every input state, and the capacitance of the pins that only select."""
    results = {"leakage": {}, "capacitance": {}}
    slew, load = cells.SLEWS_NS[2] * 1e-9, cells.LOADS_PF[0] * 1e-12
    with Session(deck(cell, corner, netlist), folder) as session:
        for output in cell.outputs:
            session.run([f"alter cload_{node(output)} = {load:.6g}"])
        selecting = [pin for pin in cell.inputs if pin not in cell.arc_inputs]
        for pin in selecting:
            for state in cells.input_states(cell):
                if any(state[other] for other in selecting):
                    continue
                session.run([held(other, level * corner.vdd) for other, level in state.items() if other != pin])
                for rising in (True, False):
                    stop = START + ramp(slew) + WINDOW
                    commands = transient([edge(pin, rising, slew, corner.vdd)], stop, slew)
                    values = session.measure([*commands, *charge_measures([node(pin)], stop)], [f"q_{node(pin)}", f"i_{node(pin)}"])
                    charge = abs(delivered(values, node(pin), stop))
                    results["capacitance"].setdefault((pin, EDGES[rising]), []).append(charge / corner.vdd)

        sources = [*supplies(cell), *cell.inputs]
        for state in cells.input_states(cell):
            volts = {port: corner.vdd for port in supplies(cell)} | {pin: level * corner.vdd for pin, level in state.items()}
            power = " + ".join(f"{volts[port]:.6g} * i(v{node(port)})" for port in sources)
            values = session.measure([*(held(pin, volts[pin]) for pin in cell.inputs), "op", f"let leakage = -({power})"], ["leakage"])
            results["leakage"][cell.condition(state)] = values["leakage"]
    return results

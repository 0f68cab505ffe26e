# ----------------------------------------------------------------------------
# decks.py    arc and capacitance benches from the deck templates
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .spice import Cache, Session, SpiceError, cache_key, ngspice_version, run_batch

TEMPLATES = Path(__file__).with_name("decks")

RELTOL = "1e-4"
FIRST_EDGE_NS = 0.1
MAX_ATTEMPTS = 6

# settled output must lie this close to its rail, as a share of the supply
SETTLE_SHARE = 0.01


def template(name):
    try:
        return (TEMPLATES / name).read_text()
    except FileNotFoundError:
        raise SpiceError(f"no deck template {name} in {TEMPLATES}") from None


def fill(text, **fields):
    return text.format(**fields)


def seconds(value_ns):
    return f"{value_ns * 1e-9:.6e}"


@dataclass(frozen=True)
class Point:
    slew: float     # ns, between the library's slew thresholds
    load: float     # pF


# ----------------------------------------------------------------------------
# Shared circuit pieces
# ----------------------------------------------------------------------------

class Bench:
    def __init__(self, cell, corner, conventions, subcircuit_text, run_folder, cache,
                 title, root=None):
        self.cell = cell
        self.corner = corner
        self.conventions = conventions
        self.subcircuit_text = subcircuit_text
        self.folder = Path(run_folder)
        self.cache = cache
        self.title = title
        self.root = root
        self.ports = kit.subcircuit_ports(subcircuit_text)
        self.model_files = kit.model_files(corner.process, root)
        self.subcircuit_name = f"{cell.name}.sub"
        if conventions.time_scale != 1e-9 or conventions.capacitance_scale != 1e-12:
            raise SpiceError("the benches expect library units of 1ns and 1pf, "
                             f"the kit gives {conventions.time_unit} and "
                             f"{conventions.capacitive_load_unit}")

    def supplies(self):
        lines = []
        for pin in self.cell.pg_pins:
            level = self.corner.vdd if pin.level == "supply" else 0.0
            lines.append(f"v{pin.name.lower()} {pin.name} 0 {level:g}")
        return "\n".join(lines)

    def side_inputs(self, side_state):
        return "\n".join(f"vside{pin.lower()} {pin} 0 {self.corner.vdd * value:g}"
                         for pin, value in sorted(side_state.items()))

    def common_fields(self):
        return dict(title=self.title, model_library=kit.model_library(self.root),
                    process=self.corner.process, subcircuit=self.subcircuit_name,
                    temp=f"{self.corner.temp:g}", reltol=RELTOL, vdd=f"{self.corner.vdd:g}",
                    supplies=self.supplies(), ports=" ".join(self.ports), cell=self.cell.name)

    def prepare_folder(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / self.subcircuit_name).write_text(self.subcircuit_text)

    def key(self, deck_text):
        return cache_key(deck_text, self.subcircuit_text, self.model_files, ngspice_version())

    def cached(self, deck_text, run):
        """The cached record of a deck, or the record of run(), then kept."""
        key = self.key(deck_text)
        record = self.cache.get(key)
        if record is None:
            record = run()
            self.simulated += 1
            self.cache.put(key, record)
        return record

    def ramp(self, slew, edge):
        # full swing of a straight ramp whose threshold-to-threshold time is the slew
        lower, upper = self.slew_thresholds(edge)
        return slew * self.conventions.slew_derate_from_library / (upper - lower)

    def arc_from(self, pin):
        """The first arc from pin, whose side state the pin's bench holds."""
        arcs = [arc for arc in self.cell.arcs if arc.related_pin == pin]
        if not arcs:
            raise SpiceError(f"{self.cell.name}: pin {pin} has no arc to hold its side state from")
        return arcs[0]

    def slew_thresholds(self, edge):
        conventions = self.conventions
        lower = getattr(conventions, f"slew_lower_threshold_pct_{edge}") / 100
        upper = getattr(conventions, f"slew_upper_threshold_pct_{edge}") / 100
        return lower, upper


# ----------------------------------------------------------------------------
# Arc bench
# ----------------------------------------------------------------------------

class ArcBench(Bench):
    """Delay and transition of both output edges of one arc. The related pin
    rises first, so a negative-unate arc gives the falling output first.
    step_divisor makes the first step and the step rule that many times
    finer; the deck text changes with it, so finer runs are cached apart."""

    def __init__(self, cell, arc, corner, conventions, subcircuit_text, run_folder, cache,
                 largest_load, root=None, step_divisor=1):
        super().__init__(cell, corner, conventions, subcircuit_text, run_folder, cache,
                         f"{cell.name} {arc.related_pin} to {arc.output_pin} at {corner.name}",
                         root)
        if type(step_divisor) is not int or step_divisor < 1:
            raise SpiceError(f"{cell.name}: step divisor {step_divisor!r} is not a whole "
                             "number of 1 or more")
        self.arc = arc
        self.step_divisor = step_divisor
        self.largest_load = largest_load
        self.first_edge = "fall" if arc.sense == "negative_unate" else "rise"
        self.second_edge = "rise" if self.first_edge == "fall" else "fall"
        if arc.sense not in ("negative_unate", "positive_unate"):
            raise SpiceError(f"{cell.name}: arc from {arc.related_pin} is {arc.sense}, "
                             "which the arc bench cannot drive")
        self.expected = [f"delay_{self.first_edge}", f"transition_{self.first_edge}",
                         f"delay_{self.second_edge}", f"transition_{self.second_edge}",
                         "settled_first", "settled_second"]
        self.session = None
        self.sessions = 0
        self.simulated = 0
        self.attempts = 0

    def circuit(self, points_text):
        return fill(template("arc.sp"), **self.common_fields(), related=self.arc.related_pin,
                    side_inputs=self.side_inputs(self.arc.side_state),
                    output=self.arc.output_pin, points=points_text)

    def initial_plan(self, point):
        ramp = max(self.ramp(point.slew, "rise"), self.ramp(point.slew, "fall"))
        share = point.load / self.largest_load
        window = ramp + 1.0 + 10.0 * share
        # a low guess of the output transition keeps the first run inside the step rule
        transition_guess = max(0.5 * (0.002 + 1.2 * share), 0.04 * point.slew)
        step = min(ramp, transition_guess) / (10 * self.step_divisor)
        return {"window": window, "step": step}

    def commands(self, point, plan):
        vdd = self.corner.vdd
        conventions = self.conventions
        ramp_rise = self.ramp(point.slew, "rise")
        ramp_fall = self.ramp(point.slew, "fall")
        t_first = FIRST_EDGE_NS
        t_first_end = t_first + ramp_rise
        t_second = t_first_end + plan["window"]
        t_second_end = t_second + ramp_fall
        t_settled = t_second_end + plan["window"]
        t_stop = t_settled + 2 * plan["step"]

        def edge_levels(edge):
            lower, upper = self.slew_thresholds(edge)
            return (upper, lower) if edge == "fall" else (lower, upper)

        first_from, first_to = edge_levels(self.first_edge)
        second_from, second_to = edge_levels(self.second_edge)
        fields = dict(
            t_first=seconds(t_first), t_first_end=seconds(t_first_end),
            t_second=seconds(t_second), t_second_end=seconds(t_second_end),
            t_settled=seconds(t_settled), t_stop=seconds(t_stop),
            v_first_end=f"{vdd:g}", v_second_end="0", load=f"{point.load * 1e-12:.6e}",
            step=seconds(plan["step"]), print_step=seconds(plan["step"] / 10),
            related=self.arc.related_pin, output=self.arc.output_pin,
            first_edge=self.first_edge, second_edge=self.second_edge,
            in_first_edge="rise", in_second_edge="fall",
            in_first=f"{vdd * conventions.input_threshold_pct_rise / 100:.6g}",
            in_second=f"{vdd * conventions.input_threshold_pct_fall / 100:.6g}",
            out_first=f"{vdd * getattr(conventions, f'output_threshold_pct_{self.first_edge}') / 100:.6g}",
            out_second=f"{vdd * getattr(conventions, f'output_threshold_pct_{self.second_edge}') / 100:.6g}",
            first_from=f"{vdd * first_from:.6g}", first_to=f"{vdd * first_to:.6g}",
            second_from=f"{vdd * second_from:.6g}", second_to=f"{vdd * second_to:.6g}")
        return fill(template("arc_point.cmd"), **fields).strip().splitlines()

    def point_deck(self, point):
        return self.circuit("\n".join(self.commands(point, self.initial_plan(point))))

    def next_plan(self, point, plan, values):
        """None when the run stands, else the plan of the next attempt."""
        vdd = self.corner.vdd
        low_first = self.first_edge == "fall"
        first_level = 0.0 if low_first else vdd
        second_level = vdd if low_first else 0.0
        if (abs(values["settled_first"] - first_level) > SETTLE_SHARE * vdd
                or abs(values["settled_second"] - second_level) > SETTLE_SHARE * vdd):
            return {**plan, "window": 2 * plan["window"]}

        transition = min(values[f"transition_{self.first_edge}"],
                         values[f"transition_{self.second_edge}"]) * 1e9
        if transition <= 0:
            raise SpiceError(f"{self.cell.name} at {point}: output transition {transition} ns "
                             "is not positive")
        ramp = min(self.ramp(point.slew, "rise"), self.ramp(point.slew, "fall"))
        limit = min(ramp, transition) / (10 * self.step_divisor)
        if plan["step"] > limit * (1 + 1e-9):
            return {**plan, "step": 0.9 * limit}
        return None

    def run_point(self, point):
        if self.session is None:
            self.prepare_folder()
            self.session = Session(self.folder, "arc.sp", self.circuit(""))
            self.sessions += 1
        plan = self.initial_plan(point)
        for attempt in range(MAX_ATTEMPTS):
            values = self.session.measure(self.commands(point, plan), self.expected,
                                          f"slew {point.slew:g} ns, load {point.load:g} pF")
            self.attempts += 1
            following = self.next_plan(point, plan, values)
            if following is None:
                derate = self.conventions.slew_derate_from_library
                return {
                    f"cell_{self.first_edge}": values[f"delay_{self.first_edge}"] * 1e9,
                    f"cell_{self.second_edge}": values[f"delay_{self.second_edge}"] * 1e9,
                    f"{self.first_edge}_transition":
                        values[f"transition_{self.first_edge}"] * 1e9 / derate,
                    f"{self.second_edge}_transition":
                        values[f"transition_{self.second_edge}"] * 1e9 / derate,
                    "attempts": attempt + 1, "step_ns": plan["step"], "window_ns": plan["window"],
                }
            plan = following
        raise SpiceError(f"{self.folder}: slew {point.slew:g} ns, load {point.load:g} pF: "
                         f"no settled run within the step rule after {MAX_ATTEMPTS} attempts")

    def measure(self, points):
        return [self.cached(self.point_deck(point), lambda point=point: self.run_point(point))
                for point in points]

    @property
    def warnings(self):
        return self.session.warnings if self.session else 0

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None


# ----------------------------------------------------------------------------
# Capacitance bench
# ----------------------------------------------------------------------------

class CapacitanceBench(Bench):
    """Charge drawn from the pin's source over a rising and a falling swing,
    with the output loaded and free to switch. rise and fall take the charge
    over each input ramp alone, capacitance the mean of the two whole windows."""

    FIGURES = ("capacitance", "rise", "fall")

    def __init__(self, cell, pin, corner, conventions, subcircuit_text, run_folder, cache,
                 slew, load, largest_load, root=None):
        super().__init__(cell, corner, conventions, subcircuit_text, run_folder, cache,
                         f"{cell.name} pin {pin} capacitance at {corner.name}", root)
        self.pin = pin
        self.slew = slew
        self.load = load
        self.largest_load = largest_load
        self.arc = self.arc_from(pin)
        self.window = self.ramp(slew, "rise") + 1.0 + 10.0 * load / largest_load

    def deck(self, window, step):
        ramp_rise = self.ramp(self.slew, "rise")
        ramp_fall = self.ramp(self.slew, "fall")
        t_first = FIRST_EDGE_NS
        t_second = t_first + ramp_rise + window
        t_stop = t_second + ramp_fall + window

        # The last time point can fall a rounding short of the stop time, where
        # a find measure fails, so the settled output is read one step earlier.
        t_settled = t_stop - step
        return fill(template("capacitance.sp"), **self.common_fields(), pin=self.pin,
                    side_inputs=self.side_inputs(self.arc.side_state), output=self.arc.output_pin,
                    load=f"{self.load * 1e-12:.6e}", t_first=seconds(t_first),
                    t_first_end=seconds(t_first + ramp_rise), t_second=seconds(t_second),
                    t_second_end=seconds(t_second + ramp_fall), t_settled=seconds(t_settled),
                    t_stop=seconds(t_stop), step=seconds(step), print_step=seconds(step / 10))

    @classmethod
    def figures(cls, record, context):
        """The three figures of a stored record, each a positive number of pF."""
        if not isinstance(record, dict) or not set(cls.FIGURES) <= set(record):
            raise SpiceError(f"{context}: pin capacitance {record!r} does not hold "
                             f"{', '.join(cls.FIGURES)}")
        figures = {}
        for name in cls.FIGURES:
            value = record[name]
            if (isinstance(value, bool) or not isinstance(value, (int, float))
                    or not math.isfinite(value) or value <= 0):
                raise SpiceError(f"{context}: pin capacitance {name} is {value!r}, "
                                 "not a positive number")
            figures[name] = float(value)
        return figures

    def measure(self):
        """capacitance, rise and fall in pF."""
        vdd = self.corner.vdd
        step = min(self.ramp(self.slew, "rise"), self.ramp(self.slew, "fall")) / 10
        first_deck = self.deck(self.window, step)
        key = self.key(first_deck)
        record = self.cache.get(key)
        if record is not None:
            return self.figures(record, f"{self.cell.name} pin {self.pin} cache entry {key}")

        self.prepare_folder()
        window = self.window
        expected = ["charge_rise", "charge_fall", "ramp_charge_rise", "ramp_charge_fall",
                    "settled_first", "settled_second"]
        low_first = self.arc.sense == "negative_unate"
        for attempt in range(MAX_ATTEMPTS):
            values, _ = run_batch(self.folder, f"capacitance_{self.pin}.sp",
                                  self.deck(window, step), expected, f"pin {self.pin}")
            first_level, second_level = (0.0, vdd) if low_first else (vdd, 0.0)
            if (abs(values["settled_first"] - first_level) <= SETTLE_SHARE * vdd
                    and abs(values["settled_second"] - second_level) <= SETTLE_SHARE * vdd):
                break
            window *= 2
        else:
            raise SpiceError(f"{self.folder}: pin {self.pin}: output did not settle "
                             f"after {MAX_ATTEMPTS} attempts")

        # the source delivers the rising charge, so its branch current is negative there
        window_rise = -values["charge_rise"] / vdd * 1e12
        window_fall = values["charge_fall"] / vdd * 1e12
        rise = -values["ramp_charge_rise"] / vdd * 1e12
        fall = values["ramp_charge_fall"] / vdd * 1e12
        if min(window_rise, window_fall, rise, fall) <= 0:
            raise SpiceError(f"{self.folder}: pin {self.pin}: charge over swing gave "
                             f"{window_rise:g} pF and {window_fall:g} pF over the windows, "
                             f"{rise:g} pF and {fall:g} pF over the ramps")
        record = {"capacitance": (window_rise + window_fall) / 2, "rise": rise, "fall": fall,
                  "window_rise": window_rise, "window_fall": window_fall}
        self.cache.put(key, record)
        return self.figures(record, f"{self.folder}: pin {self.pin}")


class ResistorBench(Bench):
    """The pin charged through a resistor from a near step, side inputs held
    as for the pin's arc. Each edge runs from the step to where the straight
    line through the pin's slew-threshold crossings meets the rail, and its
    capacitance is the charge through the resistor over the pin's swing."""

    STEP_NS = 0.001
    EXPECTED = ["lower_rise", "upper_rise", "upper_fall", "lower_fall",
                "charge_start_rise", "charge_end_rise", "charge_start_fall", "charge_end_fall",
                "pin_start_rise", "pin_end_rise", "pin_start_fall", "pin_end_fall",
                "pin_settled", "settled_first", "settled_second"]

    def __init__(self, cell, pin, corner, conventions, subcircuit_text, run_folder, cache,
                 slew, load, largest_load, capacitance, root=None):
        super().__init__(cell, corner, conventions, subcircuit_text, run_folder, cache,
                         f"{cell.name} pin {pin} through a resistor at {corner.name}", root)
        if not capacitance > 0:
            raise SpiceError(f"{cell.name} pin {pin}: capacitance {capacitance!r} pF cannot "
                             "size the resistor")
        self.pin = pin
        self.slew = slew
        self.load = load
        self.arc = self.arc_from(pin)

        # resistor whose RC edge spans the slew between the rising thresholds
        lower, upper = self.slew_thresholds("rise")
        self.time_constant = slew / math.log((1 - lower) / (1 - upper))
        self.resistance = self.time_constant / capacitance * 1e3
        self.window = 10 * self.time_constant + 1.0 + 10.0 * load / largest_load

    def deck(self, window, step):
        vdd = self.corner.vdd
        t_first = FIRST_EDGE_NS
        t_second = t_first + self.STEP_NS + window
        t_settled = t_second + self.STEP_NS + window
        t_stop = t_settled + 2 * step
        rise_lower, rise_upper = self.slew_thresholds("rise")
        fall_lower, fall_upper = self.slew_thresholds("fall")
        return fill(template("capacitance_resistor.sp"), **self.common_fields(), pin=self.pin,
                    resistance=f"{self.resistance:.6g}",
                    side_inputs=self.side_inputs(self.arc.side_state), output=self.arc.output_pin,
                    load=f"{self.load * 1e-12:.6e}", t_first=seconds(t_first),
                    t_first_end=seconds(t_first + self.STEP_NS), t_second=seconds(t_second),
                    t_second_end=seconds(t_second + self.STEP_NS), t_settled=seconds(t_settled),
                    t_stop=seconds(t_stop), step=seconds(step), print_step=seconds(step / 10),
                    lower_rise=f"{vdd * rise_lower:.6g}", upper_rise=f"{vdd * rise_upper:.6g}",
                    lower_fall=f"{vdd * fall_lower:.6g}", upper_fall=f"{vdd * fall_upper:.6g}",
                    end_share_rise=f"{(1 - rise_upper) / (rise_upper - rise_lower):.6g}",
                    end_share_fall=f"{fall_lower / (fall_upper - fall_lower):.6g}",
                    names=" ".join(self.EXPECTED))

    def measure(self):
        """rise and fall in pF, with the resistor and the pin's own slews."""
        vdd = self.corner.vdd
        step = self.ramp(self.slew, "rise") / 10
        key = self.key(self.deck(self.window, step))
        record = self.cache.get(key)
        if record is not None:
            return record

        self.prepare_folder()
        window = self.window
        low_first = self.arc.sense == "negative_unate"
        first_level, second_level = (0.0, vdd) if low_first else (vdd, 0.0)
        for attempt in range(MAX_ATTEMPTS):
            values, _ = run_batch(self.folder, f"capacitance_resistor_{self.pin}.sp",
                                  self.deck(window, step), self.EXPECTED, f"pin {self.pin}")
            settled = (abs(values["pin_start_fall"] - vdd) <= SETTLE_SHARE * vdd
                       and abs(values["pin_settled"]) <= SETTLE_SHARE * vdd
                       and abs(values["settled_first"] - first_level) <= SETTLE_SHARE * vdd
                       and abs(values["settled_second"] - second_level) <= SETTLE_SHARE * vdd)
            if settled:
                break
            window *= 2
        else:
            raise SpiceError(f"{self.folder}: pin {self.pin}: pin or output did not settle "
                             f"after {MAX_ATTEMPTS} attempts")

        swing_rise = values["pin_end_rise"] - values["pin_start_rise"]
        swing_fall = values["pin_start_fall"] - values["pin_end_fall"]
        if min(swing_rise, swing_fall) < 0.5 * vdd:
            raise SpiceError(f"{self.folder}: pin {self.pin}: the pin swung {swing_rise:g} V "
                             f"rising and {swing_fall:g} V falling by the end of its edges")
        rise = (values["charge_end_rise"] - values["charge_start_rise"]) / swing_rise * 1e12
        fall = (values["charge_start_fall"] - values["charge_end_fall"]) / swing_fall * 1e12
        if min(rise, fall) <= 0:
            raise SpiceError(f"{self.folder}: pin {self.pin}: charge through the resistor gave "
                             f"{rise:g} pF rising and {fall:g} pF falling")
        derate = self.conventions.slew_derate_from_library
        record = {"rise": rise, "fall": fall, "resistance_ohm": self.resistance,
                  "slew_rise_ns": (values["upper_rise"] - values["lower_rise"]) * 1e9 / derate,
                  "slew_fall_ns": (values["lower_fall"] - values["upper_fall"]) * 1e9 / derate}
        self.cache.put(key, record)
        return record


# ----------------------------------------------------------------------------
# Chain bench
# ----------------------------------------------------------------------------

def flip(edge):
    return "fall" if edge == "rise" else "rise"


class ChainBench(Bench):
    """Delay of each stage and of the whole path of a chain of cells driven
    by one ramp, for a rising and a falling chain input. Stage i drives node
    n(i+1) from node n(i), and the last node carries the load capacitor."""

    def __init__(self, stages, corner, conventions, subcircuits, run_folder, cache,
                 load=None, root=None):
        if not stages:
            raise SpiceError("a chain needs at least one stage")
        first = stages[0][0]
        pg_names = [pin.name for pin in first.pg_pins]
        for cell, arc in stages:
            if [pin.name for pin in cell.pg_pins] != pg_names:
                raise SpiceError(f"{cell.name} has other pg pins than {first.name}, "
                                 "so one set of supplies cannot drive the chain")
            if arc.side_state:
                raise SpiceError(f"{cell.name}: arc from {arc.related_pin} needs side inputs, "
                                 "which the chain bench does not drive")
            if arc.sense not in ("negative_unate", "positive_unate"):
                raise SpiceError(f"{cell.name}: arc from {arc.related_pin} is {arc.sense}")
        names = " ".join(cell.name for cell, _ in stages)
        super().__init__(first, corner, conventions, "\n".join(subcircuits.values()),
                         run_folder, cache, f"chain {names} at {corner.name}", root)
        self.stages = stages
        self.subcircuits = subcircuits
        self.load = load
        self.subcircuit_name = "chain.sub"

        # output edge of every node for each chain input edge
        self.edges = {}
        for in_edge in ("rise", "fall"):
            edges = [in_edge]
            for _, arc in stages:
                edges.append(flip(edges[-1]) if arc.sense == "negative_unate" else edges[-1])
            self.edges[in_edge] = edges
        self.printed = [name for in_edge in ("rise", "fall") for name in self.names(in_edge)]
        self.expected = self.printed + ["settled_first", "settled_second"]
        self.attempts = 0

    def names(self, in_edge):
        count = len(self.stages)
        return ([f"delay_{index}_{in_edge}" for index in range(count)]
                + [f"transition_{index}_{in_edge}" for index in range(count)]
                + [f"path_{in_edge}"])

    def stage_lines(self):
        lines = []
        for index, (cell, arc) in enumerate(self.stages):
            ports = kit.subcircuit_ports(self.subcircuits[cell.name])
            nets = {arc.related_pin: f"n{index}", arc.output_pin: f"n{index + 1}"}
            for port in ports:
                if port not in nets and port not in {pin.name for pin in cell.pg_pins}:
                    raise SpiceError(f"{cell.name}: port {port} is neither the arc's pins "
                                     "nor a pg pin")
            lines.append(f"x{index} " + " ".join(nets.get(port, port) for port in ports)
                         + f" {cell.name}")
        return "\n".join(lines)

    def measures(self):
        vdd = self.corner.vdd
        conventions = self.conventions
        lines = []
        for in_edge in ("rise", "fall"):
            edges = self.edges[in_edge]
            for index in range(len(self.stages)):
                edge_in, edge_out = edges[index], edges[index + 1]
                trig = vdd * getattr(conventions, f"input_threshold_pct_{edge_in}") / 100
                targ = vdd * getattr(conventions, f"output_threshold_pct_{edge_out}") / 100
                lines.append(f"meas tran delay_{index}_{in_edge} trig v(n{index}) val={trig:.6g} "
                             f"{edge_in}=1 targ v(n{index + 1}) val={targ:.6g} {edge_out}=1")
                lower, upper = self.slew_thresholds(edge_out)
                start, end = (lower, upper) if edge_out == "rise" else (upper, lower)
                lines.append(f"meas tran transition_{index}_{in_edge} trig v(n{index + 1}) "
                             f"val={vdd * start:.6g} {edge_out}=1 targ v(n{index + 1}) "
                             f"val={vdd * end:.6g} {edge_out}=1")
            last = len(self.stages)
            trig = vdd * getattr(conventions, f"input_threshold_pct_{in_edge}") / 100
            targ = vdd * getattr(conventions, f"output_threshold_pct_{edges[-1]}") / 100
            lines.append(f"meas tran path_{in_edge} trig v(n0) val={trig:.6g} {in_edge}=1 "
                         f"targ v(n{last}) val={targ:.6g} {edges[-1]}=1")
        return "\n".join(lines)

    def deck(self, slew, window, step):
        ramp_rise = self.ramp(slew, "rise")
        ramp_fall = self.ramp(slew, "fall")
        t_first = FIRST_EDGE_NS
        t_second = t_first + ramp_rise + window
        t_settled = t_second + ramp_fall + window
        load = "" if self.load is None else f"cload n{len(self.stages)} 0 {self.load * 1e-12:.6e}"
        fields = {**self.common_fields(), "subcircuits": self.subcircuit_name,
                  "stages": self.stage_lines(), "load": load, "measures": self.measures(),
                  "names": " ".join(self.printed),
                  "last": f"n{len(self.stages)}",
                  "t_first": seconds(t_first), "t_first_end": seconds(t_first + ramp_rise),
                  "t_second": seconds(t_second), "t_second_end": seconds(t_second + ramp_fall),
                  "t_settled": seconds(t_settled), "t_stop": seconds(t_settled + 2 * step),
                  "step": seconds(step), "print_step": seconds(step / 10)}
        return fill(template("chain.sp"), **fields)

    def measure(self, slew):
        """Figures in ns for one chain input slew, keyed as the deck's measures."""
        ramp = min(self.ramp(slew, "rise"), self.ramp(slew, "fall"))
        window = ramp + 2.0
        step = min(ramp, 0.01) / 10
        key = self.key(self.deck(slew, window, step))
        record = self.cache.get(key)
        if record is not None:
            return record

        self.prepare_folder()
        vdd = self.corner.vdd
        first_level = vdd if self.edges["rise"][-1] == "rise" else 0.0
        for attempt in range(MAX_ATTEMPTS):
            values, _ = run_batch(self.folder, "chain.sp", self.deck(slew, window, step),
                                  self.expected, f"chain input slew {slew:g} ns")
            self.attempts += 1
            if (abs(values["settled_first"] - first_level) > SETTLE_SHARE * vdd
                    or abs(values["settled_second"] - (vdd - first_level)) > SETTLE_SHARE * vdd):
                window *= 2
                continue
            transitions = [values[name] * 1e9 for name in self.printed
                           if name.startswith("transition")]
            if min(transitions) <= 0:
                raise SpiceError(f"{self.folder}: chain input slew {slew:g} ns: a stage "
                                 "transition is not positive")
            limit = min(ramp, min(transitions)) / 10
            if step > limit * (1 + 1e-9):
                step = 0.9 * limit
                continue
            derate = self.conventions.slew_derate_from_library
            record = {name: values[name] * 1e9 / (derate if name.startswith("transition") else 1)
                      for name in self.printed}
            self.cache.put(key, record)
            return record
        raise SpiceError(f"{self.folder}: chain input slew {slew:g} ns: no settled run "
                         f"within the step rule after {MAX_ATTEMPTS} attempts")


# ----------------------------------------------------------------------------
# Drive bench
# ----------------------------------------------------------------------------

class DriveBench(Bench):
    """DC runs of one arc in one live session. For each output edge the
    related input sits at the level it ends at for that edge, the side
    inputs hold the arc's side state, and a source holds the output at the
    rail it starts from, so the current is that of the devices which pull it
    away. An unloaded copy of the cell beside it, with the same side inputs,
    gives the arc's static transfer curve: its related input is swept from 0
    to VDD in TRANSFER_STEPS equal steps, and both node voltages are read
    back from the data file the session writes."""

    EXPECTED = ["hold_current", "hold_voltage", "input_voltage"]
    TRANSFER_STEPS = 2000
    DATA = "transfer.data"

    def __init__(self, cell, arc, corner, conventions, subcircuit_text, run_folder, cache,
                 root=None):
        super().__init__(cell, corner, conventions, subcircuit_text, run_folder, cache,
                         f"{cell.name} {arc.related_pin} to {arc.output_pin} drive "
                         f"at {corner.name}", root)
        self.where = f"{cell.name} {arc.related_pin} to {arc.output_pin} at {corner.name}"
        if arc.sense not in ("negative_unate", "positive_unate"):
            raise SpiceError(f"{cell.name}: arc from {arc.related_pin} is {arc.sense}, "
                             "which gives no input level for an output edge")
        self.arc = arc
        self.session = None
        self.simulated = 0

    def levels(self, edge):
        """Related input and held output in V for one output edge."""
        if edge not in ("rise", "fall"):
            raise SpiceError(f"{self.cell.name}: output edge {edge!r} is neither rise nor fall")
        output_high_after = edge == "rise"
        input_high_after = output_high_after == (self.arc.sense == "positive_unate")
        return (self.corner.vdd if input_high_after else 0.0,
                0.0 if output_high_after else self.corner.vdd)

    def sweep_node(self, pin):
        return f"sweep_{pin}"

    def circuit(self, points_text):
        swept = (self.arc.related_pin, self.arc.output_pin)
        sweep_ports = " ".join(self.sweep_node(port) if port in swept else port
                               for port in self.ports)
        return fill(template("drive.sp"), **self.common_fields(), related=self.arc.related_pin,
                    side_inputs=self.side_inputs(self.arc.side_state), output=self.arc.output_pin,
                    sweep_related=self.sweep_node(self.arc.related_pin), sweep_ports=sweep_ports,
                    points=points_text)

    def commands(self, edge):
        input_level, hold_level = self.levels(edge)
        return fill(template("drive_point.cmd"), input_level=f"{input_level:g}",
                    hold_level=f"{hold_level:g}", related=self.arc.related_pin,
                    output=self.arc.output_pin).strip().splitlines()

    def transfer_commands(self):
        return fill(template("transfer_sweep.cmd"), vdd=f"{self.corner.vdd:g}",
                    step=f"{self.corner.vdd / self.TRANSFER_STEPS:.6e}", data=self.DATA,
                    related=self.sweep_node(self.arc.related_pin),
                    output=self.sweep_node(self.arc.output_pin)).strip().splitlines()

    def point_deck(self, edge):
        return self.circuit("\n".join(self.commands(edge)))

    def transfer_deck(self):
        return self.circuit("\n".join(self.transfer_commands()))

    def open(self):
        if self.session is None:
            self.prepare_folder()
            self.session = Session(self.folder, "drive.sp", self.circuit(""))
        return self.session

    def run_edge(self, edge):
        values = self.open().measure(self.commands(edge), self.EXPECTED, f"{edge} drive")
        input_level, hold_level = self.levels(edge)
        for name, wanted in (("hold_voltage", hold_level), ("input_voltage", input_level)):
            if abs(values[name] - wanted) > SETTLE_SHARE * self.corner.vdd:
                raise SpiceError(f"{self.folder}: {edge} drive: {name} is {values[name]:g} V, "
                                 f"{wanted:g} V was set")
        return {"edge": edge, "current_a": values["hold_current"], "hold_v": hold_level,
                "input_v": input_level}

    def read_data(self, points):
        path = self.folder / self.DATA
        if not path.exists():
            raise SpiceError(f"{self.where}: {path} was not written")
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        names = [f"v({self.sweep_node(self.arc.related_pin)})".lower(),
                 f"v({self.sweep_node(self.arc.output_pin)})".lower()]
        if not rows or [name.lower() for name in rows[0][1:]] != names:
            raise SpiceError(f"{self.where}: {path} does not hold {' and '.join(names)}")

        input_v, output_v = [], []
        for row in rows[1:]:
            try:
                values = [float(text) for text in row]
            except ValueError:
                raise SpiceError(f"{self.where}: {path} holds the row {' '.join(row)!r}") from None
            if len(values) != 3 or not all(math.isfinite(value) for value in values):
                raise SpiceError(f"{self.where}: {path} holds the row {' '.join(row)!r}, "
                                 "not three finite numbers")
            input_v.append(values[1])
            output_v.append(values[2])
        if not input_v or len(input_v) != points:
            raise SpiceError(f"{self.where}: {path} holds {len(input_v)} points, "
                             f"ngspice swept {points:g}")
        return input_v, output_v

    def run_transfer(self):
        session = self.open()

        # A data file left by an earlier run would otherwise pass for this one.
        (self.folder / self.DATA).unlink(missing_ok=True)
        try:
            values = session.measure(self.transfer_commands(), ["points"], "transfer sweep")
        except SpiceError as error:
            raise SpiceError(f"{self.where}: {error}") from None
        input_v, output_v = self.read_data(values["points"])
        return {"input_v": input_v, "output_v": output_v, "vdd": self.corner.vdd}

    def measure(self, edges=("rise", "fall")):
        """The holding source's current in A as ngspice gives it (positive
        into the output's node of the source) and the levels it ran at,
        keyed by edge. The session stays open for the transfer curve until
        close()."""
        try:
            return {edge: self.cached(self.point_deck(edge), lambda edge=edge: self.run_edge(edge))
                    for edge in edges}
        except SpiceError:
            self.close()
            raise

    def transfer(self):
        """Related input and output in V over the sweep, and the supply."""
        try:
            return self.cached(self.transfer_deck(), self.run_transfer)
        except SpiceError:
            self.close()
            raise

    def close(self):
        if self.session is not None:
            self.session.close()
            self.session = None



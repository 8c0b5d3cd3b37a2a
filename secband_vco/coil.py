"""Lumped model of the centre-tapped met5 spiral and the generator of netlist/coil.spice.

Equations follow "Design of On Chip Spiral Inductors for Millimeter Wave
Frequency Synthesizers" (Nithin M, Harish M Kittur), Sections IV, V and V.A,
and the Greenhouse segment sums as described in "Coupled Spiral Inductor for
RF Applications" (N. Bheema Rao), Section 2.
"""

import argparse
import math
import numbers
import sys
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Geometry:
    outer_um: float
    width_um: float
    spacing_um: float
    turns: int


# chosen coil, retune L here
CHOSEN = Geometry(outer_um=426.0, width_um=20.0, spacing_um=2.0, turns=3)

DESIGN_HZ = 2.45e9

# kit figures, from the extract section of the sky130A magic tech file
# (libs.tech/magic/sky130A.tech). Its lines "height allm5 5.3711 1.26" and
# "height allm4 4.0211 0.845" give the met5 thickness, the oxide between the
# substrate and met5, and the oxide between the met4 underpass and met5. Its
# line "resist (allm5)/metal5 29" is the typical met5 sheet resistance in
# milliohm per square.
MET5_THICKNESS = 1.26e-6
MET5_SHEET_OHM = 0.029
OXIDE_TO_SUBSTRATE = 5.3711e-6
OXIDE_TO_UNDERPASS = 5.3711e-6 - (4.0211e-6 + 0.845e-6)

# With 3.9 for SiO2 these oxides give 6.43 and 68.4 aF/um^2, against the tech
# file's own area capacitances of 6.32 (met5 to substrate) and 68.33 (met5 over met4).
EPSILON_OX = 3.9 * 8.8541878128e-12
EPSILON_SI = 11.7 * 8.8541878128e-12
MU_0 = 4e-7 * math.pi

# The kit gives no substrate doping. Its own inductor models (libs.ref
# sky130_fd_pr__ind_05_220 and ind_05_125) tie each terminal to the substrate
# through an oxide capacitance in series with a resistance, 223.7 fF with
# 5.358 kohm and 357 fF with 3.67 kohm, a time constant of 1.20 and 1.31 ns.
# The shorter one, the lossier at 2.45 GHz, sets the conductance per area, so
# Cox*Rsub of this coil is 1.20 ns too. Csub then follows from the bulk's
# dielectric relaxation with an assumed 10 ohm cm. It is below 1% of Cox.
SUBSTRATE_TIME_CONSTANT = 5.358e3 * 223.7e-15
SUBSTRATE_RESISTIVITY = 0.1
SUBSTRATE_CONDUCTANCE_PER_AREA = (EPSILON_OX / OXIDE_TO_SUBSTRATE) / SUBSTRATE_TIME_CONSTANT
SUBSTRATE_CAPACITANCE_PER_AREA = SUBSTRATE_CONDUCTANCE_PER_AREA * SUBSTRATE_RESISTIVITY * EPSILON_SI

NETLIST = Path(__file__).resolve().parent.parent / "netlist" / "coil.spice"


@dataclass(frozen=True)
class Segment:
    axis: str
    position: float
    start: float
    end: float
    direction: int

    @property
    def length(self):
        return abs(self.end - self.start)


@dataclass(frozen=True)
class Greenhouse:
    inductance: float
    self_sum: float
    positive_sum: float
    negative_sum: float
    self_terms: int
    positive_terms: int
    negative_terms: int


@dataclass(frozen=True)
class Lumped:
    geometry: Geometry
    length: float
    inductance: float
    coupling: float
    half_inductance: float
    series_resistance: float
    overlap_capacitance: float
    oxide_capacitance: float
    substrate_capacitance: float
    substrate_resistance: float
    q_design: float


def check_geometry(geometry):
    values = {
        "outer diameter": geometry.outer_um,
        "width": geometry.width_um,
        "spacing": geometry.spacing_um,
        "turns": geometry.turns,
    }
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"coil {name} must be a number, got {value!r}")
        if not math.isfinite(value):
            raise ValueError(f"coil {name} must be finite, got {value!r}")
        if value <= 0:
            raise ValueError(f"coil {name} must be positive, got {value!r}")
    if geometry.turns != int(geometry.turns):
        raise ValueError(f"coil turns must be a whole number, got {geometry.turns!r}")
    inner = inner_diameter_um(geometry)
    if inner <= 0:
        raise ValueError(
            f"coil inner diameter comes out {inner:g} um: {geometry.turns} turns of "
            f"{geometry.width_um:g} um at {geometry.spacing_um:g} um spacing do not fit "
            f"in {geometry.outer_um:g} um"
        )


def inner_diameter_um(geometry):
    # equation 8
    turns = int(geometry.turns)
    return (geometry.outer_um - 2 * geometry.width_um * turns
            - 2 * geometry.spacing_um * (turns - 1))


def ring_sides(geometry):
    """Centre-line side length of each ring in metres, outermost first."""
    pitch = geometry.width_um + geometry.spacing_um
    return [(geometry.outer_um - geometry.width_um - 2 * ring * pitch) * 1e-6
            for ring in range(int(geometry.turns))]


def ring_segments(side, split=False):
    """The four sides of one ring, current clockwise.

    With split, the top and bottom sides are cut at their centre, where the
    crossovers and the terminals sit, and each piece is tagged left or right.
    """
    half = side / 2
    bottom = Segment("x", -half, half, -half, -1)
    left = Segment("y", -half, -half, half, 1)
    top = Segment("x", half, -half, half, 1)
    right = Segment("y", half, half, -half, -1)
    if not split:
        return [bottom, left, top, right]
    return [
        ("left", Segment("x", -half, 0.0, -half, -1)),
        ("left", left),
        ("left", Segment("x", half, -half, 0.0, 1)),
        ("right", Segment("x", half, 0.0, half, 1)),
        ("right", right),
        ("right", Segment("x", -half, half, 0.0, -1)),
    ]


def self_inductance(length, width, thickness):
    # equation 9, converted from uH and cm to H and m
    ratio = (width + thickness) / length
    return 2e-7 * length * (math.log(2 / ratio) + 0.50049 + ratio / 3)


def mean_distance(distance, width, thickness):
    """Geometric mean distance of two parallel strips, Greenhouse's series."""
    if distance == 0:
        return 0.2235 * (width + thickness)
    ratio = (width / distance) ** 2
    series = ratio / 12 + ratio ** 2 / 60 + ratio ** 3 / 168 + ratio ** 4 / 360 + ratio ** 5 / 660
    return distance * math.exp(-series)


def equal_mutual(length, distance):
    # equations 10 and 11 for two equal, facing segments
    if length == 0:
        return 0.0
    p = (math.log(length / distance + math.sqrt(1 + (length / distance) ** 2))
         - math.sqrt(1 + (distance / length) ** 2) + distance / length)
    return 2e-7 * length * p


def mutual(first, second, width, thickness):
    """Signed mutual inductance of two segments, zero unless parallel.

    Unequal or offset segments use Greenhouse's combination of equal-length
    terms over the end-to-end spans.
    """
    if first.axis != second.axis:
        return 0.0
    distance = mean_distance(abs(first.position - second.position), width, thickness)
    a1, a2 = sorted((first.start, first.end))
    b1, b2 = sorted((second.start, second.end))
    spans = (abs(a2 - b1), abs(b2 - a1), abs(a1 - b1), abs(a2 - b2))
    value = 0.5 * (equal_mutual(spans[0], distance) + equal_mutual(spans[1], distance)
                   - equal_mutual(spans[2], distance) - equal_mutual(spans[3], distance))
    return first.direction * second.direction * value


def greenhouse(geometry):
    check_geometry(geometry)
    width = geometry.width_um * 1e-6
    segments = [segment for side in ring_sides(geometry) for segment in ring_segments(side)]

    self_sum = sum(self_inductance(segment.length, width, MET5_THICKNESS) for segment in segments)
    positive_sum = negative_sum = 0.0
    positive_terms = negative_terms = 0
    for index, first in enumerate(segments):
        for second in segments[index + 1:]:
            if first.axis != second.axis:
                continue
            value = mutual(first, second, width, MET5_THICKNESS)
            if first.direction == second.direction:
                positive_sum += 2 * value
                positive_terms += 1
            else:
                negative_sum -= 2 * value
                negative_terms += 1

    return Greenhouse(
        inductance=self_sum + positive_sum - negative_sum,
        self_sum=self_sum,
        positive_sum=positive_sum,
        negative_sum=negative_sum,
        self_terms=len(segments),
        positive_terms=positive_terms,
        negative_terms=negative_terms,
    )


def half_coupling(geometry):
    """Coupling factor between the two halves of the winding.

    Each half runs along half of every ring and changes side at each
    crossover, so half A holds the left half of rings 0, 2, 4 and the right
    half of rings 1, 3, 5, and half B the rest.
    """
    check_geometry(geometry)
    width = geometry.width_um * 1e-6
    halves = {"a": [], "b": []}
    for ring, side in enumerate(ring_sides(geometry)):
        for tag, segment in ring_segments(side, split=True):
            first_half = (tag == "left") == (ring % 2 == 0)
            halves["a" if first_half else "b"].append(segment)

    def block(first_list, second_list, same):
        total = 0.0
        for i, first in enumerate(first_list):
            for j, second in enumerate(second_list):
                if same and i == j:
                    total += self_inductance(first.length, width, MET5_THICKNESS)
                else:
                    total += mutual(first, second, width, MET5_THICKNESS)
        return total

    half_a = block(halves["a"], halves["a"], True)
    half_b = block(halves["b"], halves["b"], True)
    between = block(halves["a"], halves["b"], False)
    return between / math.sqrt(half_a * half_b)


def winding_length(geometry):
    return sum(4 * side for side in ring_sides(geometry))


def skin_depth(frequency):
    resistivity = MET5_SHEET_OHM * MET5_THICKNESS
    return math.sqrt(resistivity / (math.pi * frequency * MU_0))


def series_resistance(geometry, frequency=DESIGN_HZ):
    # equation 12
    check_geometry(geometry)
    resistivity = MET5_SHEET_OHM * MET5_THICKNESS
    depth = skin_depth(frequency)
    width = geometry.width_um * 1e-6
    effective = depth * (1 - math.exp(-MET5_THICKNESS / depth))
    return resistivity * winding_length(geometry) / (width * effective)


def overlap_capacitance(geometry):
    # equation 13, one met4 crossover between each pair of adjacent rings
    check_geometry(geometry)
    width = geometry.width_um * 1e-6
    return (int(geometry.turns) - 1) * width ** 2 * EPSILON_OX / OXIDE_TO_UNDERPASS


def substrate_branch(geometry):
    """Cox, Csub and Rsub of one side (equations 16 to 18).

    Csub and Rsub here are the substrate's own elements, which the paper
    calls Csi and Rsi.
    """
    check_geometry(geometry)
    area = winding_length(geometry) * geometry.width_um * 1e-6
    oxide = 0.5 * area * EPSILON_OX / OXIDE_TO_SUBSTRATE
    capacitance = 0.5 * area * SUBSTRATE_CAPACITANCE_PER_AREA
    resistance = 2 / (area * SUBSTRATE_CONDUCTANCE_PER_AREA)
    return oxide, capacitance, resistance


def parallel_equivalent(omega, oxide, capacitance, resistance):
    """Frequency-dependent parallel C and R of one substrate branch (equations 14, 15)."""
    total = oxide + capacitance
    c_parallel = oxide * ((1 + omega ** 2 * total * capacitance * resistance ** 2)
                          / (1 + omega ** 2 * total ** 2 * resistance ** 2))
    r_parallel = (1 / (omega ** 2 * oxide ** 2 * resistance)
                  + resistance * total ** 2 / oxide ** 2)
    return c_parallel, r_parallel


def quality(omega, inductance, resistance, shunt_resistance=math.inf, shunt_capacitance=0.0):
    # equation 19
    ratio = omega * inductance / resistance
    if math.isinf(shunt_resistance):
        loss = 1.0
    else:
        loss = shunt_resistance / (shunt_resistance + (ratio ** 2 + 1) * resistance)
    resonance = (1 - resistance ** 2 * shunt_capacitance / inductance
                 - omega ** 2 * inductance * shunt_capacitance)
    return ratio * loss * resonance


def lumped(geometry=CHOSEN, frequency=DESIGN_HZ):
    """All element values of the coil, with Q from equation 19.

    Driven differentially, the two substrate branches are in series across
    the coil, so equation 19 takes twice one side's parallel R and half its
    parallel C, plus the overlap capacitance.
    """
    check_geometry(geometry)
    inductance = greenhouse(geometry).inductance
    coupling = half_coupling(geometry)
    resistance = series_resistance(geometry, frequency)
    overlap = overlap_capacitance(geometry)
    oxide, capacitance, substrate = substrate_branch(geometry)
    omega = 2 * math.pi * frequency
    c_parallel, r_parallel = parallel_equivalent(omega, oxide, capacitance, substrate)
    q_value = quality(omega, inductance, resistance, 2 * r_parallel, c_parallel / 2 + overlap)
    return Lumped(
        geometry=geometry,
        length=winding_length(geometry),
        inductance=inductance,
        coupling=coupling,
        half_inductance=inductance / (2 * (1 + coupling)),
        series_resistance=resistance,
        overlap_capacitance=overlap,
        oxide_capacitance=oxide,
        substrate_capacitance=capacitance,
        substrate_resistance=substrate,
        q_design=q_value,
    )


def netlist(values):
    g = values.geometry
    number = "{:.6g}".format
    lines = [
        "* generated by secband_vco/coil.py, do not edit: change the geometry there and run python3 -m secband_vco.coil",
        f"* square spiral on met5: outer {number(g.outer_um)} um, width {number(g.width_um)} um, "
        f"spacing {number(g.spacing_um)} um, {g.turns} turns",
        f"* L = {values.inductance * 1e9:.4f} nH differential, Rs = {values.series_resistance:.4f} ohm, "
        f"Q = {values.q_design:.3f} at {DESIGN_HZ / 1e9:g} GHz",
        "* each half is L/(2(1+k)) with coupling k, so the series-aiding pair from p to n is exactly L",
        ".subckt coil p n ct vss",
        f"rp p pm {number(values.series_resistance / 2)}",
        f"lp pm ct {number(values.half_inductance)}",
        f"ln ct nm {number(values.half_inductance)}",
        f"rn nm n {number(values.series_resistance / 2)}",
        f"kpn lp ln {number(values.coupling)}",
        f"cs p n {number(values.overlap_capacitance)}",
        f"coxp p sp {number(values.oxide_capacitance)}",
        f"csubp sp vss {number(values.substrate_capacitance)}",
        f"rsubp sp vss {number(values.substrate_resistance)}",
        f"coxn n sn {number(values.oxide_capacitance)}",
        f"csubn sn vss {number(values.substrate_capacitance)}",
        f"rsubn sn vss {number(values.substrate_resistance)}",
        ".ends coil",
    ]
    return "\n".join(lines) + "\n"


def summary(values):
    return "\n".join([
        f"l_nh = {values.inductance * 1e9:.4f}",
        f"k = {values.coupling:.4f}",
        f"rs_ohm = {values.series_resistance:.4f}",
        f"q = {values.q_design:.4f}",
        f"cs_ff = {values.overlap_capacitance * 1e15:.4f}",
        f"cox_ff = {values.oxide_capacitance * 1e15:.4f}",
        f"csub_ff = {values.substrate_capacitance * 1e15:.4f}",
        f"rsub_ohm = {values.substrate_resistance:.2f}",
        f"length_um = {values.length * 1e6:.1f}",
        f"inner_um = {inner_diameter_um(values.geometry):.1f}",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m secband_vco.coil")
    parser.add_argument("--check", action="store_true",
                        help="fail if netlist/coil.spice differs from the generator's output")
    parser.add_argument("--output", type=Path, default=NETLIST)
    args = parser.parse_args(argv)

    values = lumped(CHOSEN)
    text = netlist(values)
    if args.check:
        if not args.output.is_file():
            print(f"{args.output}: missing", file=sys.stderr)
            return 1
        if args.output.read_text() != text:
            print(f"{args.output}: differs from the generator, run python3 -m secband_vco.coil",
                  file=sys.stderr)
            return 1
        print(f"{args.output}: up to date")
        return 0

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(summary(values))
    return 0


if __name__ == "__main__":
    sys.exit(main())

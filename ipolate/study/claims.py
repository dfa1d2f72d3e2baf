import csv
import math
from dataclasses import dataclass
from pathlib import Path

from .. import files
from ..kit import CORNER_NAME
from ..characterise.characterisation import LIMIT_ABSOLUTE_PS, LIMIT_RELATIVE
from .errors import ARC_NAME, TREE_BANDS, median_size, tree_band_span, worst
from .treerun import PIN_KINDS, PLAYBACK, QUANTITIES
from .trees import word

CLAIMS = Path("signoff") / "claims.csv"
FIELDS = ("model", "corner", "arc", "pin", "quantity", "band")
# Each model by the study method whose figures the gate judges
MODELS = {"ramp": PLAYBACK}
CHOICE_SHARE = 0.5                # of the bound, that every development figure of a claimed class keeps within
CHOICE_REACH = 2.0                # times a band's top edge, up to which trees of the band above count too
PENDING_PREFIX = "release2:driver-model"


class ClaimError(ValueError):
    pass


def bound(reference):
    return max(LIMIT_RELATIVE * abs(reference), LIMIT_ABSOLUTE_PS * 1e-12)


def beyond(item, share=1.0):
    """Whether a figure misses share of the bound: 5% or 2 ps of ngspice, the larger. A figure that is
    missing or not a number misses."""
    if not (isinstance(item.reference, (int, float)) and math.isfinite(item.reference)):
        raise ClaimError(f"tree {item.tree} {item.label} {item.quantity}: the ngspice reference is not a number")
    if item.value is None or not math.isfinite(item.value):
        return True
    return not abs(item.value - item.reference) <= share * bound(item.reference)


@dataclass(frozen=True)
class Claim:
    model: str
    corner: str
    arc: str
    pin: str
    quantity: str
    band: str

    @property
    def class_key(self):
        return (self.pin, self.quantity, self.band)


def class_name(pin, quantity, band):
    return f"{'driver pin' if pin == 'driver' else 'sink'} {quantity} {band}"


def members(found, method, corner, arc, pin, quantity, band):
    return [item for item in found if (item.method, item.corner, item.arc, item.pin, item.quantity, item.band) ==
            (method, corner, arc, pin, quantity, band)]


def classes():
    return [(pin, quantity, band) for pin in PIN_KINDS for quantity in QUANTITIES for band in TREE_BANDS]


# CHOICE ON THE DEVELOPMENT SET

def within_reach(item, band):
    """Whether a development figure counts toward a claim of the band: it lies in the band, or in the band
    above at most CHOICE_REACH times the band's top edge. The model's error grows with R and a band's
    worst lies at its top edge, which a few random trees seldom reach."""
    if item.band == band:
        return True
    number = TREE_BANDS.index(band)
    return (number + 1 < len(TREE_BANDS) and item.band == TREE_BANDS[number + 1] and
            item.multiple <= CHOICE_REACH * tree_band_span(band)[1])


def choose(found, model, method=None):
    """Claims of one model: every class of an arc and corner whose development figures within its band's
    reach all lie within CHOICE_SHARE of the bound. found must hold the development set alone."""
    method = method or MODELS[model]
    sets = {item.set for item in found}
    if sets - {"development"}:
        raise ClaimError(f"claims are chosen on the development set alone, and the figures hold {', '.join(sorted(sets))}")
    chosen = []
    for corner, arc in sorted({(item.corner, item.arc) for item in found if item.method == method}):
        for pin, quantity, band in classes():
            if not members(found, method, corner, arc, pin, quantity, band):
                continue
            items = [item for item in found if (item.method, item.corner, item.arc, item.pin, item.quantity) ==
                     (method, corner, arc, pin, quantity) and within_reach(item, band)]
            if not any(beyond(item, CHOICE_SHARE) for item in items):
                chosen.append(Claim(model, corner, arc, pin, quantity, band))
    return chosen


# THE TABLE

def claims_text(claims, note):
    lines = [f"# {note}", ",".join(FIELDS)]
    for claim in sorted(claims, key=lambda claim: (claim.model, claim.corner, claim.arc, claim.pin, claim.quantity,
                                                   TREE_BANDS.index(claim.band))):
        lines.append(",".join(getattr(claim, name) for name in FIELDS))
    return "\n".join(lines) + "\n"


def write_claims(claims, path, note):
    files.replace(path, claims_text(claims, note))
    return path


def read_claims(path=CLAIMS):
    path = Path(path)
    if not path.is_file():
        raise ClaimError(f"{path} is missing; choose the claims with 'ipolate trees claims RUN'")
    heading, claims = None, []
    for number, line in enumerate(files.utf8_text(path, ClaimError).splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = next(csv.reader([line]))
        if heading is None:
            if tuple(fields) != FIELDS:
                raise ClaimError(f"{path} line {number}: the heading must be {','.join(FIELDS)}")
            heading = fields
            continue
        if len(fields) != len(FIELDS):
            raise ClaimError(f"{path} line {number}: {len(fields)} fields where the heading has {len(FIELDS)}")
        claim = Claim(*fields)
        problems = [(claim.model not in MODELS, f"model {claim.model!r} is not one of {', '.join(MODELS)}"),
                    (not CORNER_NAME.fullmatch(claim.corner), f"corner {claim.corner!r} is not a corner name such "
                                                               "as tt_025C_1v80"),
                    (not ARC_NAME.fullmatch(claim.arc), f"arc {claim.arc!r} is not an arc such as "
                                                        "'buf_8 A rise to X rise'"),
                    (claim.pin not in PIN_KINDS, f"pin {claim.pin!r} is not one of {', '.join(PIN_KINDS)}"),
                    (claim.quantity not in QUANTITIES, f"quantity {claim.quantity!r} is not delay or slew"),
                    (claim.band not in TREE_BANDS, f"band {claim.band!r} is not one of {', '.join(TREE_BANDS)}")]
        for wrong, problem in problems:
            if wrong:
                raise ClaimError(f"{path} line {number}: {problem}")
        if claim in claims:
            raise ClaimError(f"{path} line {number}: the claim is listed twice")
        claims.append(claim)
    if heading is None:
        raise ClaimError(f"{path}: no heading {','.join(FIELDS)}")
    return claims


# THE GATE

def gate(claims, found, methods=None, whole=False):
    """Misses of the claimed figures on the gate set as (claim, text), and the count of figures judged.

    Claims of an arc and corner that the figures do not hold are not judged here, unless whole is set,
    when the figures are the whole gate set and such a claim is a miss. A claimed class of an arc that
    they do hold must have figures, and a gate that judges nothing fails."""
    methods = methods or MODELS
    sets = {item.set for item in found}
    if sets - {"gate"}:
        raise ClaimError(f"the gate judges the gate set alone, and the figures hold {', '.join(sorted(sets))}")
    held = {(item.method, item.corner, item.arc) for item in found}
    misses, judged = [], 0
    for claim in claims:
        method = methods[claim.model]
        if (method, claim.corner, claim.arc) not in held:
            if whole:
                misses.append((claim, f"{claim.model} {claim.arc} at {claim.corner}: claimed for an arc and corner "
                                      "that the gate set does not hold"))
            continue
        items = members(found, method, claim.corner, claim.arc, claim.pin, claim.quantity, claim.band)
        if not items:
            misses.append((claim, f"{claim.model} {claim.arc} at {claim.corner}, {class_name(*claim.class_key)}: "
                                  "claimed, but the gate set holds no figure of it"))
            continue
        judged += len(items)
        for item in items:
            if beyond(item):
                value = "no figure" if item.value is None else f"{100 * item.relative:+.2f}%, " \
                                                               f"{(item.value - item.reference) * 1e12:+.3f} ps"
                misses.append((claim, f"{claim.model} {claim.arc} at {claim.corner}, {class_name(*claim.class_key)}: "
                                      f"tree {item.tree} {item.label} {value} against ngspice "
                                      f"{item.reference * 1e12:.3f} ps"))
    if judged == 0:
        raise ClaimError("the gate judged no figure, since no claim covers an arc that the gate set holds")
    return misses, judged


def claim_everything(model, found, method):
    """Every class of every arc and corner that holds figures of one method, claimed; for the test that a
    model with no wire fails the gate on figures and not on classes it lacks."""
    held = {(item.corner, item.arc, item.pin, item.quantity, item.band) for item in found if item.method == method}
    return [Claim(model, corner, arc, pin, quantity, band)
            for corner, arc in sorted({(corner, arc) for corner, arc, _, _, _ in held})
            for pin, quantity, band in classes() if (corner, arc, pin, quantity, band) in held]


# PENDING ROWS

def pending_key(model, corner, arc):
    return f"{PENDING_PREFIX}:{model}/{corner}/{word(arc)}"


def class_worst_text(items):
    item = worst([entry for entry in items if entry.value is not None])
    if item is None:
        return "no figure"
    return f"{100 * item.relative:+.1f}% ({(item.value - item.reference) * 1e12:+.2f} ps, {item.tree} {item.label})"


def pending_rows(claims, found, run_id, seeds, model, method=None, left_out=()):
    """(key, reason) of every arc and corner that the model leaves a class unclaimed on, with each such
    class's worst error on the gate set. left_out holds the claims that missed the gate and were left out."""
    method = method or MODELS[model]
    if {item.set for item in found} - {"gate"}:
        raise ClaimError("pending rows give the worst error on the gate set, and the figures hold another set")
    claimed = {(claim.corner, claim.arc, claim.class_key) for claim in claims if claim.model == model}
    missed = {(claim.corner, claim.arc, claim.class_key) for claim in left_out if claim.model == model}
    rows = []
    for corner, arc in sorted({(item.corner, item.arc) for item in found if item.method == method}):
        parts = []
        for pin, quantity, band in classes():
            if (corner, arc, (pin, quantity, band)) in claimed:
                continue
            items = members(found, method, corner, arc, pin, quantity, band)
            mark = " (claimed, missed the gate, left out)" if (corner, arc, (pin, quantity, band)) in missed else ""
            parts.append(f"{class_name(pin, quantity, band)} {class_worst_text(items)}{mark}")
        if parts:
            seed_text = ", ".join(str(seed) for seed in seeds)
            rows.append((pending_key(model, corner, arc),
                         f"unclaimed, worst on the gate set (seed {seed_text}, run {run_id}): " + "; ".join(parts)))
    return rows


# SUMMARIES

@dataclass
class ClassSummary:
    method: str
    pin: str
    quantity: str
    band: str
    count: int
    median: float
    worst: object
    largest: float                # s
    beyond: int


def summarise(found, methods):
    rows = []
    table = {}
    for item in found:
        table.setdefault((item.method, item.pin, item.quantity, item.band), []).append(item)
    for method in methods:
        for pin, quantity, band in classes():
            items = [item for item in table.get((method, pin, quantity, band), []) if item.value is not None]
            rows.append(ClassSummary(method, pin, quantity, band, len(items), median_size(items), worst(items),
                                     max((abs(item.value - item.reference) for item in items), default=math.nan),
                                     sum(beyond(item) for item in items)))
    return rows

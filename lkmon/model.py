"""Fits of the Verilog-A model's parameters (model/lkmon.va) from block runs.

ln X(T, VNW) = sum of xij * t^i * v^j,    t = (T - tc) / ts,  v = (VNW - vc) / vs,  i, j <= 2
dk(T, IREF)  = dk0 + dkt * t + dku * u + dktu * t * u,  u = log10(IREF / ic) / us
"""

import numpy

# the model's normalisation, as its parameters tc, ts, vc, vs, ic and us
TC, TS = 50.0, 50.0
VC, VS = 1.5, 0.3
IC, US = 158e-9, 1.5

SURFACE = [(i, j) for j in range(3) for i in range(3)]
WINDOWS = {"hi": 1.3, "nom": 1.0, "lo": 0.75}


def _arrays(*columns):
    arrays = [numpy.asarray(column, dtype=float) for column in columns]
    if any(array.ndim != 1 or array.size != arrays[0].size for array in arrays):
        raise ValueError("the columns differ in length")
    if not all(numpy.isfinite(array).all() for array in arrays):
        raise ValueError("a value is not finite")
    return arrays


def _surface_basis(temps, wells):
    t = (temps - TC) / TS
    v = (wells - VC) / VS
    return numpy.column_stack([t**i * v**j for i, j in SURFACE])


def fit_magnification(temps, wells, ratios):
    """Coefficients xij of the magnification surface, by least squares on ln X."""
    temps, wells, ratios = _arrays(temps, wells, ratios)
    if (ratios <= 0).any():
        raise ValueError("a magnification is not positive")
    if numpy.unique(temps).size < 3 or numpy.unique(wells).size < 3:
        raise ValueError("the surface needs three temperatures and three wells at least")
    coefficients = numpy.linalg.lstsq(_surface_basis(temps, wells), numpy.log(ratios), rcond=None)[0]
    return {f"x{i}{j}": value for (i, j), value in zip(SURFACE, coefficients)}


def magnification(coefficients, temps, wells):
    """X of the fitted surface at each temperature (C) and well (V)."""
    temps, wells = _arrays(numpy.atleast_1d(temps), numpy.atleast_1d(wells))
    values = [coefficients[f"x{i}{j}"] for i, j in SURFACE]
    return numpy.exp(_surface_basis(temps, wells) @ values)


def _offset_basis(temps, refs):
    t = (temps - TC) / TS
    u = numpy.log10(refs / IC) / US
    return numpy.column_stack([numpy.ones_like(t), t, u, t * u])


def fit_offset(temps, refs, offsets):
    """(d0, dt, du, dtu) of the trip offset by least squares; a term that the points cannot tell
    from the others (a coordinate that does not vary, or one temperature) is left at 0."""
    temps, refs, offsets = _arrays(temps, refs, offsets)
    if (refs <= 0).any():
        raise ValueError("a reference current is not positive")
    if offsets.size == 0:
        raise ValueError("no trip offset to fit")
    basis = _offset_basis(temps, refs)
    used = [0]
    for term in (1, 2, 3):
        if numpy.linalg.matrix_rank(basis[:, used + [term]], tol=1e-9) > len(used):
            used.append(term)
    coefficients = numpy.zeros(4)
    coefficients[used] = numpy.linalg.lstsq(basis[:, used], offsets, rcond=None)[0]
    return tuple(coefficients)


def offset(coefficients, temps, refs):
    """The fitted trip offset at each temperature (C) and reference current (A)."""
    temps, refs = _arrays(numpy.atleast_1d(temps), numpy.atleast_1d(refs))
    return _offset_basis(temps, refs) @ numpy.asarray(coefficients, dtype=float)


def trip_offset(falling, rising, reference, window):
    """Offset of a flag's trip in sense current against its design window: the mean in log of both directions."""
    falling, rising, reference = _arrays(falling, rising, reference)
    if (falling <= 0).any() or (rising <= 0).any() or (reference <= 0).any():
        raise ValueError("a trip or reference current is not positive")
    return numpy.sqrt(falling * rising) / (window * reference) - 1


def trim_step(trip_low, trip_default, trip_high, low=0, high=7):
    """Trim gain per code step against the default code, from the trips at two other codes."""
    if min(trip_low, trip_default, trip_high) <= 0:
        raise ValueError("a trip current is not positive")
    if high <= low:
        raise ValueError("the codes are not in order")
    return (trip_high - trip_low) / ((high - low) * trip_default)


def card(name, parameters):
    """A .model card of the compiled model with these parameters."""
    if not parameters:
        raise ValueError("no parameters")
    lines = [f".model {name} lkmon"]
    lines += [f"+ {key}={value:.9g}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"

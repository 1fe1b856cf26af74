"""Trim-code steps of the edge against the steps that R(code) predicts."""

import math

from measure import MeasureError


def step_ratios(edges, base_units):
    """Each step of the edge over the step that R(code) predicts.

    R(code) grows as base_units + code, so the edge falls by
    ln((base_units + code + 1) / (base_units + code)) at each step. A bit
    wired in the wrong place makes some step negative or several times too large.
    """
    edges = [float(edge) for edge in edges]
    if len(edges) < 2:
        raise MeasureError("need the edge at two codes or more")
    if any(not math.isfinite(edge) or edge <= 0 for edge in edges):
        raise MeasureError(f"edges must be positive numbers, got {edges}")
    ratios = []
    for code in range(len(edges) - 1):
        predicted = math.log((base_units + code + 1) / (base_units + code))
        ratios.append(math.log(edges[code] / edges[code + 1]) / predicted)
    return ratios


def pick_code(edge_at, codes, target_hz):
    """The code whose edge lies nearest target_hz, found by bisection.

    The edge falls as the code rises, so the search needs about five edges
    instead of sixteen. edge_at(code) gives the edge of one code. Beyond
    either end of the range the end code is taken.
    """
    codes = list(codes)
    if len(codes) < 2 or codes != sorted(codes):
        raise MeasureError(f"need two or more codes in rising order, got {codes}")
    edges = {}

    def edge(code):
        if code not in edges:
            value = float(edge_at(code))
            if not math.isfinite(value) or value <= 0:
                raise MeasureError(f"code {code} gave an edge of {value}")
            edges[code] = value
        return edges[code]

    low, high = 0, len(codes) - 1
    if edge(codes[high]) > target_hz:
        return codes[high], edges
    if edge(codes[low]) < target_hz:
        return codes[low], edges
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if edge(codes[middle]) > target_hz else (low, middle)
    chosen = min((codes[low], codes[high]), key=lambda code: abs(edges[code] - target_hz))
    return chosen, edges

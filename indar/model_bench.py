# ----------------------------------------------------------------------------
# model_bench.py : link model trainings, phase sweep and logic case files
# ----------------------------------------------------------------------------
import argparse
import json
import re
import sys
from pathlib import Path

import numpy

from . import sampling, spice, training
from . import model
from .lane import (BATHTUB, BOOSTS, RATE_LIMIT, ROUTES, SKEW, T, WINDOW, block_terms, compression, link_fields,
                   phase_figures, phase_terms, placed, plan_waveform, report, route_plans, rtl_training, sent_stream,
                   supply_paths, term_figures, timing, timing_figures)

# route, pad phase, slicer offset, seed, and whether BOOST is written again after ready
TRAININGS = [("long", 0.0, 0.05, 11, False), ("long", sampling.PAD_PHASES[1], -0.05, 12, False),
             ("long", sampling.PAD_PHASES[2], 0.05, 15, False), ("long", sampling.PAD_PHASES[3], -0.05, 16, False),
             ("short", 0.0, 0.05, 13, False), ("short", 0.0, -0.05, 14, False),
             ("long", 0.0, 0.05, 17, True), ("long", T / 4, -0.05, 18, True)]
PHASE_CYCLES = 2 ** 17      # clk320 cycles allowed for the phase step
SWEEP_PHASES, SWEEP_SEED = 8, 31


def trained_phase(plan, bathtub, instants, pad, result, levels):
    """Trained code's instant against the model's optimum, its margins to the window at 1e-12
    and the model's eye there."""
    code = result["phase"]
    instant = instants[code] + pad
    edges = sampling.window(plan["tau"], bathtub["open_early"], bathtub["open_late"])
    early, late = sampling.margins(instant, edges)
    time, response = plan["response"]
    sample = placed(plan, instant, levels)
    eye = model.eye_at(time, response, levels, WINDOW, sample, plan["curve"])[0].min()
    return {"code": code, "instant": sample, "offset": sample - plan["tau"], "early": early, "late": late, "eye": eye}


def training_name(route, pad, offset, again):
    """A training's figure prefix: route, pad phase in 1/1024 of a period, offset sign and
    rewrite; the first four keep the names that the bench has always printed."""
    sign = "plus" if offset > 0 else "minus"
    if pad in sampling.PAD_PHASES and not again:
        return f"{route}_pad{sampling.PAD_PHASES.index(pad)}_{sign}"
    return f"{route}_pad{round(1024 * pad / T)}t_{sign}" + ("_rewrite" if again else "")


def phase_flags(result):
    """phase_fail, and a phase step that ran to its cycle limit."""
    return int(result["phase_fail"]) + int(result["phase_cycles"] >= PHASE_CYCLES)


def drift_figures(figures, paths, vdd):
    """Every training's early and late margin after the supply drifts from the corner's own to
    each end of the specified range, and the worst of them; nothing tracks the drift yet."""
    step = paths["supplies"][1] - paths["supplies"][0]
    drift = sampling.drift(*paths["clock"], *paths["data"], step=step)["phase"]
    names = [key.removesuffix("_phase_early_ps") for key in figures if key.endswith("_phase_early_ps")]
    if not names:
        raise RuntimeError("no training margins to drift")
    drifted, worst = {}, []
    for name in names:
        for end, supply in zip(("low", "high"), sampling.SUPPLY_RANGE):
            early, late = sampling.drifted(1e-12 * figures[f"{name}_phase_early_ps"], 1e-12 * figures[f"{name}_phase_late_ps"],
                                           drift, vdd, supply)
            drifted[f"{name}_drift_{end}_early_ps"] = 1e12 * early
            drifted[f"{name}_drift_{end}_late_ps"] = 1e12 * late
            worst.append(min(early, late))
    drifted["drift_low_v"], drifted["drift_high_v"] = sampling.SUPPLY_RANGE
    drifted["drift_margin_ps"] = 1e12 * min(worst)
    return drifted


def model_bench(ws, routes, terms, settings, levels, phase):
    """Both routes trained by the logic, phase first, with every slicer offset at +50 mV and at
    -50 mV, the long route from four pad phases and twice more after a BOOST write."""
    figures = {}

    # windows of both routes at their reset boosts
    margins = {}
    for route in ROUTES:
        plan = routes[route][settings[route]]
        margins[route] = timing(plan, levels, terms["sigma"][route], terms["jitter"], SKEW)
        prefix = "" if route == "long" else "short_"
        figures.update(timing_figures(prefix, plan, margins[route], terms["sigma"][route], terms["jitter"], SKEW))
        figures[f"{route}_window_early_ps"] = -1e12 * margins[route]["open_early"]
        figures[f"{route}_window_late_ps"] = 1e12 * margins[route]["open_late"]
    figures["long_timing_margin_ui"] = figures["timing_margin_ui"]
    figures["timing_margin_ui"] = min(margins[route]["margin_ui"] for route in ROUTES)
    figures["long_ber_estimate_log10"] = figures["ber_estimate_log10"]
    figures["ber_estimate_log10"] = max(margins[route]["estimate"] for route in ROUTES)

    # Six trainings from reset, and two that write BOOST again after ready with its own setting,
    # so the phase retrains from the code that the first training set.
    results, placements = [], []
    rewrite = (settings["long"] << 3) | settings["short"]
    for route, pad, offset, seed, again in TRAININGS:
        name = training_name(route, pad, offset, again)
        result = rtl_training(ws, route, routes[route], terms["dac"], offset, seed, name, terms["sigma"][route],
                              phase["instants"], levels, pad, [settings[route]], rewrite if again else None)
        results.append((route, result))
        plan = routes[route][result["boost"]] if result["boost"] in routes[route] else None
        if plan is None or result["boost"] != settings[route]:
            raise RuntimeError(f"the {name} training drove boost {result['boost']}, not {settings[route]}")
        trained = trained_phase(plan, margins[route], phase["instants"], pad, result, levels)
        placements.append(trained)
        figures[f"{name}_failures"] = result["failures"]
        figures[f"{name}_boost"] = result["boost"]
        figures[f"{name}_code_error_lsb"] = float(numpy.abs(numpy.array(result["codes"]) - result["centres"]).max())
        figures[f"{name}_phase_code"] = trained["code"]
        figures[f"{name}_phase_flags"] = phase_flags(result)
        figures[f"{name}_phase_width"] = result["phase_width"]
        figures[f"{name}_phase_cycles"] = result["phase_cycles"]
        figures[f"{name}_phase_offset_ps"] = 1e12 * trained["offset"]
        figures[f"{name}_phase_early_ps"] = 1e12 * trained["early"]
        figures[f"{name}_phase_late_ps"] = 1e12 * trained["late"]
        figures[f"{name}_phase_eye_mv"] = 1e3 * trained["eye"]
        if again:
            figures[f"{name}_first_phase_code"] = result["first"]["phase"]
            figures[f"{name}_first_phase_flags"] = phase_flags(result["first"])
    figures["search_failures"] = sum(result["failures"] for _, result in results)
    figures["phase_flags"] = sum(phase_flags(result) + (phase_flags(result["first"]) if "first" in result else 0)
                                 for _, result in results)
    figures["phase_margin_ps"] = 1e12 * min(min(trained["early"], trained["late"]) for trained in placements)
    figures.update(drift_figures(figures, phase["supply_paths"], ws.corner.vdd))

    plans = routes["long"]
    plan = plans[settings["long"]]
    figures.update({"boost": settings["long"], "best_boost": max(plans, key=lambda key: plans[key]["eye"]),
                    "best_eye_mv": 1e3 * max(plan["eye"] for plan in plans.values())})
    figures.update(term_figures(terms, plan["curve"]))
    figures.update(phase_figures(phase, plan))
    return figures, margins


def phase_sweep(ws, routes, terms, settings, levels, phase):
    """Phase training of both routes from eight pad phases an eighth of a code step apart, each
    slicer offset at zero, with each training's code, flags and margins."""
    figures, results = {}, []
    step = T / sampling.CODES
    for route in ROUTES:
        plan = routes[route][settings[route]]
        edges = timing(plan, levels, terms["sigma"][route], terms["jitter"], SKEW)
        for index in range(SWEEP_PHASES):
            pad = index * step / SWEEP_PHASES
            name = f"{route}_sweep{index}"
            result = rtl_training(ws, route, routes[route], terms["dac"], 0.0, SWEEP_SEED + index, name,
                                  terms["sigma"][route], phase["instants"], levels, pad, [settings[route]])
            trained = trained_phase(plan, edges, phase["instants"], pad, result, levels)
            results.append((result, trained))
            figures.update({f"{name}_pad_ps": 1e12 * pad, f"{name}_phase_code": trained["code"],
                            f"{name}_failures": result["failures"], f"{name}_phase_flags": phase_flags(result),
                            f"{name}_phase_width": result["phase_width"], f"{name}_phase_cycles": result["phase_cycles"],
                            f"{name}_phase_offset_ps": 1e12 * trained["offset"],
                            f"{name}_phase_early_ps": 1e12 * trained["early"], f"{name}_phase_late_ps": 1e12 * trained["late"],
                            f"{name}_phase_eye_mv": 1e3 * trained["eye"]})
    figures["sweep_search_failures"] = sum(result["failures"] for result, _ in results)
    figures["sweep_phase_flags"] = sum(phase_flags(result) for result, _ in results)
    figures["sweep_phase_margin_ps"] = 1e12 * min(min(trained["early"], trained["late"]) for _, trained in results)
    return figures


def plot_bathtub(margins, routes, settings, path, corner):
    """log10 of the error-rate estimate against the sampling offset, both routes."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axis = pyplot.subplots(figsize=(6, 3.8), dpi=100)
    for route, style in (("long", "o-"), ("short", "s--")):
        rates = numpy.maximum(margins[route]["rates"], -40)
        axis.plot(1e12 * BATHTUB, rates, style, ms=2.5, lw=1,
                  label=f"{route} route, boost {settings[route]}, {margins[route]['margin_ui']:.3f} UI")
    axis.axhline(RATE_LIMIT, color="k", lw=0.8, ls=":")
    for edge in (-SKEW, SKEW):
        axis.axvline(1e12 * edge, color="grey", lw=0.6, ls="--")
    axis.set_ylim(-40, 0)
    axis.set_xlabel("sampling offset from the trained phase (ps)")
    axis.set_ylabel("log10 error-rate estimate")
    axis.set_title(f"Link model bathtub, {corner}")
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def boost_table(routes):
    """Eye of every route and boost at the trained phase and at the window's ends."""
    figures = {}
    for route, plans in routes.items():
        for boost, plan in plans.items():
            figures[f"{route}_boost{boost}_eye_mv"] = 1e3 * plan["eye"]
            figures[f"{route}_boost{boost}_eye_early_mv"] = 1e3 * plan["eye_early"]
            figures[f"{route}_boost{boost}_eye_late_mv"] = 1e3 * plan["eye_late"]
            figures[f"{route}_boost{boost}_period_eye_mv"] = 1e3 * plan["period_eye"]
            figures[f"{route}_boost{boost}_phase_ps"] = 1e12 * plan["tau"]
    return figures


def case_boosts(plans, setting, route):
    """The reset boost, and on the long route the other boost with the largest eye, which the
    logic bench's BOOST write case takes."""
    if route != "long":
        return [setting]
    others = [boost for boost in plans if boost != setting]
    return [setting] + ([max(others, key=lambda boost: plans[boost]["period_eye"])] if others else [])


def write_case(path, corner, routes, dac, command, noise=None, phase=None, jitter=None):
    """Link data of every route at one corner, as the logic bench reads it, with each route's
    noise at the slicer inputs (V rms) and the clock jitter behind its window (s rms) where
    they are given.

    phase adds the instants of the lane's pad phase, and for each route its window at 1e-12 and
    the waveform at the boosts of case_boosts. Lists of numbers are kept to one line each.
    """
    case = {"generated": f"generated by {command} (make logic-case); do not edit", "corner": corner,
            "symbols": "bits_to_levels(prbs7(254)), positions 0 to 126, one period",
            "waveform_grid": "slicer input of the periodic stream, point j at j UI/64 after the start of symbol 0 at the transmitter",
            "instants_reference": "even slicers' sampling instant of each phase code after the start of an even symbol at the transmitter, "
                        "bench clock crossing the pads at that start; window is where the estimate crosses 1e-12, "
                        "compared modulo one UI",
            "units": "V", "routes": {}}
    for route, plans in routes.items():
        fields = link_fields(plans, dac)
        case["routes"][route] = {
            "levels": {str(boost): [round(float(value), 7) for value in values] for boost, values in fields["levels"].items()},
            "lsb": [round(float(value), 9) for value in fields["lsb"]],
            "dac_offset": [round(float(value), 9) for value in fields["dac_offset"]],
            "phase": {str(boost): round(float(plans[boost]["tau"]), 15) for boost in BOOSTS},
            "eye": {str(boost): round(float(plans[boost]["period_eye"]), 7) for boost in BOOSTS},
            "thresholds": {str(boost): [round(float(value), 7) for value in plans[boost]["period_thresholds"]] for boost in BOOSTS}}
        if noise:
            case["routes"][route]["noise"] = round(float(noise[route]), 9)
        if jitter:
            case["routes"][route]["jitter"] = round(float(jitter), 15)
        if phase:
            setting = phase["settings"][route]
            case["routes"][route]["instants"] = [round(float(value), 15) for value in phase["instants"]]
            case["routes"][route]["window"] = [round(float(value), 15) for value in phase["windows"][route]]
            case["routes"][route]["waveform"] = {str(boost): [round(float(value), 5) for value in plan_waveform(plans[boost])]
                                                 for boost in case_boosts(plans, setting, route)}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    text = re.sub(r"\[\n\s*([^\[\]{}]*?)\n\s*\]", lambda match: "[" + re.sub(r",\n\s*", ", ", match.group(1)) + "]",
                  json.dumps(case, indent=1))
    Path(path).write_text(text + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m indar.model_bench")
    parser.add_argument("--corner")
    parser.add_argument("--folder")
    parser.add_argument("--bathtub", help="plot the error-rate estimate against the phase into this file")
    parser.add_argument("--case", help="write the corner's link data for the logic bench to this file, and run no trainings")
    parser.add_argument("--boost-table", action="store_true", help="print the eye of every route and boost, and run no trainings")
    parser.add_argument("--phase-sweep", action="store_true", help="phase training of both routes from eight pad phases, in place of the bench's trainings")
    arguments = parser.parse_args(argv)
    bench = not (arguments.case or arguments.boost_table or arguments.phase_sweep)

    ws = spice.Workspace(arguments.corner, arguments.folder)
    _, levels = sent_stream()

    # Every boost for the case file and the table; the bench needs every boost of the long
    # route for its best setting, and elsewhere only the logic's reset setting is simulated.
    settings = training.reset_boosts(ws.folder / "logic" / "settings")
    clock = sampling.settle(ws, 0, "clock_settle_code0")
    curve = compression(ws, settings["long"])
    terms = block_terms(ws, settings, curve, clock["rise"])
    dac = terms["dac"]
    every = arguments.case or arguments.boost_table
    routes = {route: route_plans(ws, route, levels, BOOSTS if every or route == "long" else [settings[route]], curve)
              for route in ROUTES}
    if arguments.case or bench or arguments.phase_sweep:
        phase = phase_terms(ws, clock, terms["aperture"])
    if arguments.case:
        windows = {}
        for route in ROUTES:
            plan = routes[route][settings[route]]
            edges = timing(plan, levels, terms["sigma"][route], terms["jitter"], SKEW)
            windows[route] = sampling.window(plan["tau"], edges["open_early"], edges["open_late"])
        folder = f" --folder {arguments.folder}" if arguments.folder else ""
        write_case(arguments.case, ws.corner.name, routes, dac,
                   f"python3 -m indar.model_bench --corner {ws.corner.name}{folder} --case {arguments.case}",
                   terms["sigma"], dict(phase, settings=settings, windows=windows), terms["jitter"])
    if arguments.boost_table:
        report(boost_table(routes))
    if bench:
        phase["supply_paths"] = supply_paths(ws, "long", settings["long"], clock["vctl_settled_v"])
        figures, margins = model_bench(ws, routes, terms, settings, levels, phase)
        report(figures)
        if arguments.bathtub:
            plot_bathtub(margins, routes, settings, arguments.bathtub, ws.corner.name)
    if arguments.phase_sweep:
        report(phase_sweep(ws, routes, terms, settings, levels, phase))
    return 0


if __name__ == "__main__":
    sys.exit(main())

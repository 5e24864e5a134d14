# ============================================================================
# analysis.py : every fit of a die map, its verification and card
# ============================================================================

import math

import numpy as np

from .card import Card, Field
from .likelihood import fit, groups_of
from .models import MODELS, effective_range
from .verify import ks_test, model_variogram, sample_variogram, variogram_sse, whiten


def _verified(groups, pitch_um, sample, result):
    modelled = model_variogram(groups, pitch_um, result.model, result.params, result.sigma, result.tau)
    residuals = np.concatenate([
        whiten(group, result.model, result.params, result.sigma, result.tau,
               [result.means[name] for name in group.names]).ravel()
        for group in groups])
    statistic, p_value, rejected = ks_test(residuals)
    return {"sse": variogram_sse(sample, modelled), "variogram_model": modelled.tolist(),
            "ks": statistic, "p_value": p_value, "rejected": rejected}


def _row(result, groups, pitch_um, sample):
    return {"model": result.model, "nugget": result.nugget, "method": result.method,
            "params": result.params, "sigma": result.sigma, "tau": result.tau, "means": result.means,
            "loglik": result.loglik, "aic": result.aic, "iterations": result.iterations,
            "converged": result.converged, "on_bound": result.on_bound,
            "effective_range_um": effective_range(result.model, result.params),
            **(_verified(groups, pitch_um, sample, result) if sample is not None else {})}


def analyse(die_map):
    """Joint ML and REML fits of both models with and without a nugget, per-die ML fits, verification."""
    groups = groups_of(die_map)
    pitch = die_map.pitch_um
    sample = sample_variogram(groups, pitch)
    joint = []
    for model in MODELS:
        for nugget in (True, False):
            for reml in (False, True):
                result = fit(groups, model, nugget, pitch, reml)
                joint.append(_row(result, groups, pitch, sample if not reml else None))
    dies = []
    for die in die_map.dies:
        own = groups_of(die_map, dies={die.name})
        own_sample = sample_variogram(own, pitch)
        for model in MODELS:
            for nugget in (True, False):
                dies.append({"die": die.name, **_row(fit(own, model, nugget, pitch), own, pitch, own_sample)})
    chosen = min((row for row in joint if row["nugget"] and row["method"] == "ML"), key=lambda row: row["aic"])
    return {"map": str(die_map.path), "comments": die_map.comments, "unit": die_map.unit, "pitch_um": pitch,
            "columns": int(max(np.max(die.column) for die in die_map.dies)) + 1,
            "rows": int(max(np.max(die.row) for die in die_map.dies)) + 1,
            "averaging_factor": die_map.averaging_factor, "sensitivity_per_v": die_map.sensitivity_per_v,
            "dies": [die.name for die in die_map.dies], "sites": [len(die.value) for die in die_map.dies],
            "sample_variogram": {"upper_um": sample.upper_um.tolist(), "distance_um": sample.distance_um.tolist(),
                                 "gamma": sample.gamma.tolist(), "pairs": sample.pairs.tolist()},
            "joint": joint, "per_die": dies, "chosen": {"model": chosen["model"], "aic": chosen["aic"]}}


def fitted_card(analysis, base, run_id, generator):
    """The chosen ML fit with its nugget in threshold units; the length field stays the base card's."""
    chosen = next(row for row in analysis["joint"] if row["nugget"] and row["method"] == "ML"
                  and row["model"] == analysis["chosen"]["model"])
    scale = abs(analysis["sensitivity_per_v"])
    tau_v = chosen["tau"] / scale
    cell_sigma = tau_v * math.sqrt(analysis["averaging_factor"])
    comments = [
        f"field card, fitted by {generator} (derate.field.analysis) from {analysis['map']}",
        f"run: {run_id}",
        f"threshold field: the {chosen['model']} maximum-likelihood fit with nugget, the smaller AIC of the two "
        f"models, divided by the map's sensitivity {analysis['sensitivity_per_v']:g} {analysis['unit']}/V",
        f"nugget per cell: tau times sqrt(averaging factor {analysis['averaging_factor']:g}) = "
        f"{cell_sigma * 1e3:.4g} mV; the tables use the kit's mismatch",
        f"length field: from {base.path} ({base.kind})",
        "every length is in um",
    ]
    threshold = Field("threshold", "V", 0.0, chosen["sigma"] / scale, tau_v, chosen["model"], dict(chosen["params"]))
    return Card("fitted", run_id, analysis["columns"], analysis["rows"], analysis["pitch_um"],
                {"threshold": threshold, "length": base.fields["length"]},
                "kit_mismatch", cell_sigma, comments, wire_load_pf=base.wire_load_pf)

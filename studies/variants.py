"""Sizings of variant specifications."""

import json
import os
import sys
from pathlib import Path

from miyo_gauge import gmid, preamp, spice

from .common import ROOT

CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "variants"

CHOICES = ROOT / "specs" / "preamp.toml"
OPEN = CASES / "preamp_open_miller.toml"

# each variant, its choices and what a designer expects of it
VARIANTS = {
    "today": (ROOT / "signoff" / "preamp.limits.toml", CHOICES, "the specification itself"),
    "quieter": (CASES / "preamp_quieter.limits.toml", CHOICES, "sized with more current than today, or refused on a noise row"),
    "quieter_open": (CASES / "preamp_quieter.limits.toml", OPEN, "sized with more current than today"),
    "loose": (CASES / "preamp_loose.limits.toml", CHOICES, "sized with less current than today"),
    "lowpower": (CASES / "preamp_lowpower.limits.toml", CHOICES, "sized under 0.3 mA, or refused on idd or a noise row"),
    "source2p": (CASES / "preamp_source2p.limits.toml", CHOICES, "sized, or refused on in_1k_1meg"),
    "source3p": (CASES / "preamp_source3p.limits.toml", CHOICES, "refused on in_1k_1meg"),
    "source3p_open": (CASES / "preamp_source3p.limits.toml", OPEN, "refused on in_1k_1meg"),
    "tight": (CASES / "preamp_tight.limits.toml", CHOICES, "refused on vn_1meg"),
}

# simulated rows at the confirmation corners against their limits
ROWS = (("vn_1meg_nv", "vn_1meg", 1e9, "max"), ("in_1k_1meg_pa", "in_1k_1meg", 1e12, "max"),
        ("in_1k_100k_pa", "in_1k_100k", 1e12, "max"), ("pm_deg", "pm", 1, "min"), ("bw_mhz", "bw", 1e-6, "min"))


def meets(point, spec):
    """Whether ngspice meets every noise and loop row at every confirmation corner, with the worst of each."""
    worst, held = {}, True
    for entry in point["cells"]["preamp_ota"]["figures"].values():
        for figure, row, scale, sense in ROWS:
            value, limit = entry["simulated"][figure], getattr(spec, row) * scale
            held = held and (value <= limit if sense == "max" else value >= limit)
            if figure not in worst or (value > worst[figure] if sense == "max" else value < worst[figure]):
                worst[figure] = value
    return held, worst


def size(name, limits, choices, jobs):
    spec = preamp.Specification.read(limits)
    out = BUILD / name / "preamp.json"
    try:
        point, _ = preamp.size(limits, choices, ROOT / "build" / "gmid", out,
                               ROOT / "signoff" / "preamp.toml", jobs, report=lambda line: print(f"{name}: {line}", flush=True))
    except preamp.SizingError as error:
        return {"variant": name, "outcome": "refused", "words": str(error)}
    except spice.SpiceError as error:
        return {"variant": name, "outcome": "failed in ngspice", "words": str(error)}
    body = point["cells"]["preamp_ota"]
    held, worst = meets(point, spec)
    return {"variant": name, "outcome": "sized", "pair_area_um2": body["candidate"]["pair_area"] * 1e12,
            "pair_current_ua": body["candidate"]["pair_current"] * 1e6,
            "second_current_ua": body["candidate"]["second_current"] * 1e6,
            "miller_cap_pf": body["candidate"]["miller_cap"] * 1e12, "supply_ua": body["worst"]["supply"]["value"] * 1e6,
            "vn_1meg_nv": body["worst"]["vn_1meg"]["value"] * 1e9, "meets_in_ngspice": held,
            **{f"simulated_{figure}": value for figure, value in worst.items()}}


def main():
    os.chdir(ROOT)
    jobs = gmid.cores()
    BUILD.mkdir(parents=True, exist_ok=True)
    print(f"run: make variants, {len(VARIANTS)} sizings on {jobs} workers", flush=True)
    results = []
    only = sys.argv[1:]
    for name, (limits, choices, expected) in VARIANTS.items():
        if only and name not in only:
            continue
        result = size(name, limits, choices, jobs)
        result["expected"] = expected
        results.append(result)
        print(f"{name}: {json.dumps(result)}", flush=True)
    if not only:
        (BUILD / "variants.json").write_text(json.dumps(results, indent=2) + "\n")
    print(f"variants: written to {BUILD / 'variants.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

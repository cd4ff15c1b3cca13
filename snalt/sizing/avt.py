"""A_VT fit command: sweep, fit, cross-check and plot"""

import argparse
import json
import sys
import time
from pathlib import Path

from snalt import kits, pdk
from snalt.sizing import avt_check, avt_fit, avt_plot, spice, stats


def folder(kit_name):
    kits.load(kit_name)
    return spice.ROOT / "build" / "sizing" / kit_name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m snalt.sizing.avt",
                                     description="fit A_VT of a kit from 40 mismatch samples of the pair sweep")
    parser.add_argument("kit")
    parser.add_argument("--samples", help="fit this sample file instead of running the sweep")
    parser.add_argument("--out", help="fit file (default build/sizing/<kit>/avt.json)")
    parser.add_argument("--plot", help="also draw sigma against 1/sqrt(W L) into this PNG")
    parser.add_argument("--no-check", action="store_true", help="skip the cross-checks (used by the tests of the fit)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        kits.load(args.kit)
        work = folder(args.kit)
        if args.samples:
            table = avt_fit.read_samples(args.samples)
            if table["kit"] != args.kit:
                raise avt_fit.AvtError(f"{args.samples}: samples of kit {table['kit']}, not {args.kit}")
        else:
            bench = spice.ROOT / "build" / "benches" / args.kit / "avt.spice"
            seeds = list(range(avt_fit.FIRST_SEED, avt_fit.FIRST_SEED + avt_fit.SAMPLES))
            table = avt_fit.collect(args.kit, bench, work / "runs", seeds, spice.workers())
            work.mkdir(parents=True, exist_ok=True)
            (work / "avt_samples.json").write_text(json.dumps(table) + "\n")
            print(f"avt: wrote {work / 'avt_samples.json'}")
        fits = avt_fit.fit_all(table)
        for fit in fits:
            terms = "".join(f", with the card's {term['name']} factor" for term in fit["extra_terms"])
            print(f"avt: {args.kit} {fit['device']} L = {fit['l_um']:g} um: A_VT = {fit['a_vt_mv_um']:.3f} mV um "
                  f"({fit['a_vt_ci_mv_um'][0]:.3f} to {fit['a_vt_ci_mv_um'][1]:.3f}), B = {fit['floor_mv']:.3f} mV{terms}, "
                  f"chi2 = {fit['chi2']:.2f} over {fit['dof']} (limit {fit['chi2_limit']:.2f}), "
                  f"A_beta = {fit['a_beta_pct_um']:.3f} % um" + (f" ({fit['beta_note']})" if fit["beta_note"] else ""))
        document = {"kit": args.kit, "corner": table.get("corner", "tt"), "samples": avt_fit.SAMPLES, "fits": fits}
        if not args.no_check:
            document["cross_checks"] = avt_check.run(args.kit, fits, work)
        out = Path(args.out) if args.out else work / "avt.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(document, indent=2) + "\n")
        print(f"avt: wrote {out} in {time.monotonic() - start:.1f} s")
        if args.plot:
            avt_plot.draw(document, args.plot)
            print(f"avt: drew {args.plot}")
    except (kits.KitError, pdk.PdkError, avt_fit.AvtError, spice.SpiceError, stats.StatsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

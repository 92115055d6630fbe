"""Command line of the sizing script."""

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from levelwake import LevelwakeError
from levelwake.prim.mirror import check_arguments
from levelwake.sizing import area, mc, transient
from levelwake.sizing.corners import read_corners, typical_at
from levelwake.sizing.mismatch import read_mismatch
from levelwake.sizing.offset import (MIRROR_LENGTHS_UM, MIRROR_WIDTHS_UM, ROW_LIMIT_UM, UNITS_PER_SIDE, Budget,
                                     Candidate, Contributor, Operating, Size, base_resistor_sigma,
                                     gain_stage_sigma, hbt_pair_sigma, judge, least_area, mirror_terms, total)
from levelwake.sizing.report import NOTE, frozen_check, hand_sizes, mc_rst, rst, text
from levelwake.sizing.sweep import (LENGTHS_UM, MOS, Job, gm_id_at, hbt_at, output_ohm, read_table, run_all,
                                    table_path, write_tables)

PAIR_UNITS = 8
MIRROR_RATIO_UNITS = 7
CASCODE = Size(2, 1)
BOUND_MIRROR = Size(min(MIRROR_WIDTHS_UM), min(MIRROR_LENGTHS_UM))


def mirror_candidates():
    """Unit sizes from the list that the kit's PMOS PCell accepts."""
    accepted = []
    for width in MIRROR_WIDTHS_UM:
        for length in MIRROR_LENGTHS_UM:
            try:
                check_arguments("sg13_lv_pmos", f"{width:g}u", f"{length:g}u", "7:8", True, "ntap")
            except LevelwakeError as error:
                print(f"sizing: W {width:g} um, L {length:g} um refused: {error}", flush=True)
                continue
            accepted.append((width, length))
    return accepted


def output_bound(corners, folder, operating, temps, cascode_gm_id, workers):
    """A lower bound of r_out at cd from ngspice drain sweeps of the mirror's output and the cascode device.

    The cascode's source is taken to see no more than the cascode's own ro, far below the HBT collector's,
    so that r_cas >= ro (1 + gm ro) holds for every candidate.
    """
    driven, _ = operating.side_currents()
    jobs = []
    for temp in temps:
        corner = typical_at(corners, temp)
        # Eight output units at the side current; the unit of least length sets the bound for every candidate
        jobs.append(Job("ro", "pmos", BOUND_MIRROR.length_um, corner, str(Path(folder) / "run" / f"ro_pmos_{temp:g}"),
                        BOUND_MIRROR.width_um * 8, driven, 0.35))
        jobs.append(Job("ro", "nmos", CASCODE.length_um, corner, str(Path(folder) / "run" / f"ro_nmos_{temp:g}"),
                        CASCODE.width_um, driven, 0.4))
    results = run_all(jobs, workers)
    bound = {}
    for index, temp in enumerate(temps):
        pmos, nmos = output_ohm(results[2 * index]), output_ohm(results[2 * index + 1])
        gm = cascode_gm_id(temp) * driven
        cascode = nmos * (1 + gm * nmos)
        bound[temp] = {"pmos": pmos, "nmos": nmos, "cascode": cascode, "ohm": pmos * cascode / (pmos + cascode)}
    return bound


def contributors(units, mirror, mos_table, hbt_row, mismatch, temps, operating, bound):
    _, replica = operating.side_currents()
    pair = Contributor("HBT pair", note=f"{units} npn13G2 units a side, area sigma {mismatch.hbt_area:g} a unit")
    threshold = Contributor("mirror threshold", note=f"7:8 of {mirror}, sigma Vth over n")
    factor = Contributor("mirror current factor", note=f"7:8 of {mirror}, with width and length")
    resistor = Contributor("Rb x base current", note=f"rhigh, {operating.base_resistor_units} units of "
                                                     f"{operating.base_resistor_w_um:g} x "
                                                     f"{operating.base_resistor_l_um:g} um a side")
    gain = Contributor("gain stage / first-stage gain", note="M6 and its sink at cd, over gm r_out")
    for temp in temps:
        pair.sigma_v[temp] = hbt_pair_sigma(units, mismatch.hbt_area, temp)
        density = replica / MIRROR_RATIO_UNITS / mirror.width_um
        gm_id = gm_id_at(mos_table("pmos", mirror.length_um, temp), density)
        threshold.sigma_v[temp], factor.sigma_v[temp] = mirror_terms(mirror.width_um, mirror.length_um, gm_id,
                                                                     mismatch.pmos, temp)
        beta = hbt_row(temp, operating.tail_a / 2 / units * 1e9)["beta"]
        resistor.sigma_v[temp] = base_resistor_sigma(operating, mismatch.resistors["rhigh"], beta)
        sink = operating.sink_a
        gm_gain = gm_id_at(mos_table("pmos", operating.gain_length_um, temp), sink / operating.gain_width_um)
        gm_sink = gm_id_at(mos_table("nmos", operating.sink_length_um, temp), sink / operating.sink_width_um)
        gm_reference = gm_id_at(mos_table("nmos", operating.reference_length_um, temp),
                                operating.reference_a / operating.reference_width_um)
        gain.sigma_v[temp] = gain_stage_sigma(operating, gm_gain, gm_sink, gm_reference, mismatch,
                                              bound[temp]["ohm"], temp)[0]
    return [pair, threshold, factor, resistor, gain]



def wur(args):
    started = time.monotonic()
    corners = read_corners()
    folder = Path(args.folder)
    temps = sorted({corner.temp for corner in corners if corner.process == "tt" and corner.hbt == "typ"})
    slow = [corner for corner in corners if corner.name in ("slow_hot", "slow_cold")]
    operating = Operating()
    budget = Budget()
    mismatch = read_mismatch()

    # Start the block's transients while the sweeps and the builds run
    background = ThreadPoolExecutor(max_workers=1)
    transients = background.submit(transient.simulate, slow, folder / "tran", Path(args.block))
    try:
        write_tables(corners, folder, args.jobs)

        def mos_table(device, length, temp):
            length = int(length) if float(length).is_integer() else length
            return read_table(table_path(folder, Job("mos", device, length, typical_at(corners, temp), "")))

        driven, _ = operating.side_currents()
        bound = output_bound(corners, folder, operating, temps,
                             lambda temp: gm_id_at(mos_table("nmos", CASCODE.length_um, temp),
                                                   driven / CASCODE.width_um), args.jobs)
        sizes = mirror_candidates()
        shapes = area.outlines(UNITS_PER_SIDE, sizes, folder / "candidates", args.jobs)

        def hbt_table(corner):
            return read_table(table_path(folder, Job("hbt", "npn13G2", 0, corner, "")))

        def hbt_row(temp, current_na):
            return hbt_at(hbt_table(typical_at(corners, temp)), current_na)

        # Judge every array and mirror that fits the block's width
        candidates = []
        for units in UNITS_PER_SIDE:
            pair_width, pair_height = shapes[("pair", units)]
            for size in sizes:
                width, height = shapes[("mirror", size)]
                if width > ROW_LIMIT_UM:
                    continue
                mirror = Size(size[0], size[1])
                parts = contributors(units, mirror, mos_table, hbt_row, mismatch, temps, operating, bound)
                candidates.append(judge(Candidate(units, mirror, pair_width * pair_height + width * height, parts),
                                        temps, budget))
        pick = least_area(candidates)
        frozen = frozen_check(pick)
        prediction = {"sigma_mv": {f"{temp:g}": total(pick.contributors, temp) * 1e3 for temp in temps},
                      "mean_budget_mv": budget.mean_v * 1e3}
        (folder / "prediction.json").write_text(json.dumps(prediction, indent=1) + "\n")
        print(f"sizing: picked {pick.units} units a side and a 7:8 mirror of W {pick.mirror.width_um:g} um, "
              f"L {pick.mirror.length_um:g} um", flush=True)

        # Build the block's primitives at the frozen sizes for the area table
        cells = area.build_block(folder / "prim")
        pitch = cells["wur_pair"].info["pitch_nm"]
        mim = area.mim_rows(area.block_capacitors(args.block), area.build_cap_pair(folder / "prim"))
        table = area.area_table(cells, (pitch[0] / 1000, pitch[1] / 1000), mim)

        results = transients.result()
    finally:
        background.shutdown(wait=True, cancel_futures=True)

    hbt_rows = [(corner.name, hbt_table(corner)) for corner in corners]
    voltages = [row["vbe_mv"] for _, rows in hbt_rows for row in rows]
    note = NOTE.format(low=min(voltages) / 1000, high=max(voltages) / 1000)
    hand = hand_sizes(results, operating, mos_table)
    context = {"pick": pick, "candidates": candidates, "shapes": shapes, "temps": temps, "budget": budget,
               "operating": operating, "bound": bound, "frozen": frozen, "table": table, "results": results,
               "hand": hand, "hbt_rows": hbt_rows, "note": note, "mismatch": mismatch}
    print(text(context))

    if args.rst:
        typical = typical_at(corners, 27)
        mos_rows = []
        for device, model in MOS.items():
            for length in LENGTHS_UM:
                rows = read_table(table_path(folder, Job("mos", device, length, typical, "")))
                mos_rows.append([model, f"{length:g}"] + [f"{gm_id_at(rows, density):.1f}"
                                                          for density in (1e-9, 1e-7, 1e-6)])
        context["mos_rows"] = mos_rows
        context["command"] = f"python -m levelwake.sizing wur --rst {args.rst}"
        Path(args.rst).write_text(rst(context))
        print(f"sizing: wrote {args.rst}")
    print(f"sizing: finished in {time.monotonic() - started:.0f} s")
    return 0


def monte_carlo(args):
    values = mc.run(args.samples)
    predicted = hbt_pair_sigma(PAIR_UNITS, read_mismatch().hbt_area, 27) * 1e3
    result = mc.compare(values, predicted)
    print(f"pair: {result['samples']} samples, mean {result['mean_mv']:.3f} mV, sigma {result['sigma_mv']:.3f} mV "
          f"(standard error {result['error_mv']:.3f} mV), prediction {result['predicted_mv']:.3f} mV: "
          f"{'agrees' if result['agrees'] else 'DISAGREES'} within {result['spread']:g} standard errors")

    # The block's offset bench at both temperatures against the sizing script's total
    sigma, mean_budget = mc.read_prediction(Path(args.folder) / "prediction.json")
    runs, code = mc.run_offset(args.samples, args.seed)
    block = {}
    for temp, (offsets, stopped) in runs.items():
        if temp not in sigma:
            raise LevelwakeError(f"the prediction has no sigma at {temp:g} degC")
        block[temp] = mc.compare_offset(offsets, stopped, sigma[temp], mean_budget)
        found = block[temp]
        print(f"wur offset at {temp:g} degC: {found['finished']} of {found['samples']} runs finished, "
              f"mean {found['mean_mv']:.3f} mV (standard error {found['mean_error_mv']:.3f}), "
              f"sigma {found['sigma_mv']:.3f} mV (standard error {found['sigma_error_mv']:.3f}), "
              f"prediction {found['predicted_mv']:.3f} mV: mean {'agrees' if found['mean_agrees'] else 'DISAGREES'}, "
              f"sigma {'agrees' if found['sigma_agrees'] else 'DISAGREES'}; |mean| + 3 sigma "
              f"{found['worst_mv']:.3f} mV", flush=True)
        for name in found["stopped"]:
            print(f"wur offset at {temp:g} degC: {name} stopped", flush=True)
    if code and not any(found["stopped"] for found in block.values()):
        raise LevelwakeError(f"signoff sim exited with {code} though every run printed an offset")

    # Hold the statistic read here to signoff's own of the same runs
    values = Path("build/signoff/wur.sim.offset/spec/values.csv")
    for temp, found in block.items():
        if not found["stopped"] and not mc.agrees_with_signoff(found, mc.signoff_bounds(values, temp, args.samples)):
            raise LevelwakeError(f"mean -+ 3 sigma at {temp:g} degC differs from signoff's in {values}")

    if args.rst:
        command = f"python -m levelwake.sizing mc --samples {args.samples} --rst {args.rst}"
        Path(args.rst).write_text(mc_rst(result, command, block, args.seed))
        print(f"sizing: wrote {args.rst}")
    agreed = result["agrees"] and all(found["mean_agrees"] and found["sigma_agrees"] for found in block.values())
    return 0 if agreed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m levelwake.sizing")
    commands = parser.add_subparsers(dest="command", required=True)
    block = commands.add_parser("wur", help="offset, delay, ripple and area of the detector at its picked sizes")
    block.add_argument("--folder", default="build/sizing")
    block.add_argument("--block", default=str(transient.BLOCK), help="netlist holding .subckt wur")
    block.add_argument("--jobs", type=int, help="ngspice workers (default: the machine's cores, two at least)")
    block.add_argument("--rst", help="also write the report as reStructuredText")
    sampled = commands.add_parser("mc", help="Monte Carlo of hbt_abba2 and of the block's offset against the prediction")
    sampled.add_argument("--samples", type=int, default=40)
    sampled.add_argument("--rst", help="also write the comparison as reStructuredText")
    sampled.add_argument("--seed", type=int, default=mc.OFFSET_SEED, help="seed of the block's offset runs")
    sampled.add_argument("--folder", default="build/sizing", help="folder of the sizing script's prediction.json")
    args = parser.parse_args(argv)
    try:
        return wur(args) if args.command == "wur" else monte_carlo(args)
    except LevelwakeError as error:
        print(f"levelwake.sizing: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

"""Text and reStructuredText of the sizing report."""

from levelwake.sizing.offset import budget_met, largest, total
from levelwake.sizing.transient import BLOCK, FORCED_V, SAMPLE_S

NOTE = ("The npn13G2 units run at {low:.2f} V to {high:.2f} V of VBE between 0.2 nA and 40 nA a unit over the "
        "corners, below the 0.65 V to 0.96 V for which the kit states its model. The mismatch, the current gain and "
        "the rectification of the detector are therefore extrapolated from the model.")
TAIL = ("The tail adds nothing because it feeds the shared emitter e. A change of its current scales both collector "
        "currents alike, while the trip is set by their ratio IA / IB = k alone, so its mismatch and its drift "
        "move neither side against the other.")
OLD = ("The first plan's three MOS pairs (detector sinks, comparator input pair and load) needed 12,288 um2 of gate "
       "and, with the 96-unit array of about 134 um by 92 um, did not fit in 150 um by 150 um, so the shared-emitter "
       "detector with a 7:8 PMOS mirror replaced it.")
DELAY_SHARE = 0.5
RIPPLE_SHARE = 0.5


def frozen_check(pick):
    """Compare the pick with the sizes frozen in levelwake/blocks/wur.py."""
    from levelwake.blocks.wur import PRIMITIVES
    pair = PRIMITIVES["wur_pair"][1]["pattern"].count("A")
    mirror = PRIMITIVES["wur_mirror"][1]
    frozen = (pair, mirror["w"], mirror["l"])
    picked = (pick.units, f"{pick.mirror.width_um:g}u", f"{pick.mirror.length_um:g}u")
    if frozen == picked:
        line = (f"The pick matches levelwake/blocks/wur.py ({pair} units a side, mirror unit W {mirror['w']} "
                f"L {mirror['l']}).")
    else:
        line = (f"THE PICK DIFFERS from levelwake/blocks/wur.py: it picks {picked[0]} units a side and W {picked[1]} "
                f"L {picked[2]}, while the block holds {pair} units a side and W {mirror['w']} L {mirror['l']}.")
    return {"match": frozen == picked, "line": line}


def hand_sizes(results, operating, mos_table):
    """The limits that the delay and the ripple are held to, and the sizes that a hand scaling asks for."""
    from levelwake.sizing.offset import thermal_voltage
    rows = []
    for result in results:
        temp = 60 if result.corner.endswith("hot") else 0
        gm_id = mos_table("pmos", operating.gain_length_um, temp)
        from levelwake.sizing.sweep import gm_id_at
        slope = 1 / gm_id_at(gm_id, operating.sink_a / operating.gain_width_um)
        ripple_limit = RIPPLE_SHARE * slope
        delay_limit = DELAY_SHARE * SAMPLE_S
        filter_pf = 2.4 * max(1.0, result.ripple_v / ripple_limit)
        tail_scale = max(1.0, result.delay_s / delay_limit)
        rows.append({"corner": result.corner, "slope_v": slope, "ripple_limit_v": ripple_limit,
                     "delay_limit_s": delay_limit, "ripple_ok": result.ripple_v <= ripple_limit,
                     "delay_ok": result.delay_s <= delay_limit, "filter_pf": filter_pf, "tail_scale": tail_scale,
                     "vt": thermal_voltage(temp)})
    return rows


def offset_rows(contributors, temps):
    rows = [[item.name] + [f"{item.sigma_v[temp] * 1e6:.1f}" for temp in temps] + [item.note]
            for item in contributors]
    rows.append(["total (root sum of squares)"] + [f"{total(contributors, temp) * 1e6:.1f}" for temp in temps] + [""])
    return rows


def verdicts(contributors, temps, budget, bullet=""):
    lines = []
    for temp in temps:
        met, worst = budget_met(total(contributors, temp), budget)
        name = largest(contributors, temp).name
        lines.append(f"{bullet}At {temp:g} degC, |mean| + 3 sigma + the margin in hand is {worst * 1e3:.3f} mV "
                     f"against {budget.limit_v * 1e3:g} mV: {'met' if met else 'UNMET'}. The largest contributor "
                     f"is the {name}.")
    return lines


def candidate_rows(context):
    rows = []
    temps = context["temps"]
    for candidate in sorted(context["candidates"], key=lambda item: item.area_um2):
        rows.append([str(candidate.units), f"W {candidate.mirror.width_um:g} L {candidate.mirror.length_um:g}",
                     f"{candidate.area_um2:,.0f}"] + [f"{candidate.worst_v[temp] * 1e3:.3f}" for temp in temps]
                    + ["yes" if candidate.met else "no"])
    return rows


def transient_rows(context):
    rows = []
    for result, hand in zip(context["results"], context["hand"]):
        rows.append([result.corner, f"{result.probed_v * 1e3:.3f}", f"{result.emitter_v:.3f}",
                     f"{result.delay_s * 1e6:.1f}", f"{hand['delay_limit_s'] * 1e6:.1f}",
                     f"{result.ripple_v * 1e3:.1f}", f"{hand['ripple_limit_v'] * 1e3:.1f}"])
    return rows


def transient_verdicts(context):
    lines = []
    for result, hand in zip(context["results"], context["hand"]):
        if hand["delay_ok"]:
            lines.append(f"At {result.corner} the decision delay of {result.delay_s * 1e6:.1f} us sits well inside "
                         f"the {SAMPLE_S * 1e6:g} us at which a bit is sampled.")
        else:
            lines.append(f"AT {result.corner.upper()} THE DECISION DELAY OF {result.delay_s * 1e6:.1f} US IS NOT WELL "
                         f"INSIDE {SAMPLE_S * 1e6:g} US. The time constants scale as C / I, so the tail (and with "
                         f"it the cascode current) must grow by {hand['tail_scale']:.1f} times.")
        if hand["ripple_ok"]:
            lines.append(f"At {result.corner} the carrier ripple at cd of {result.ripple_v * 1e3:.1f} mV peak to "
                         f"peak is well below n VT = {hand['slope_v'] * 1e3:.0f} mV.")
        else:
            lines.append(f"AT {result.corner.upper()} THE CARRIER RIPPLE AT CD OF {result.ripple_v * 1e3:.1f} MV "
                         f"PEAK TO PEAK IS NOT WELL BELOW n VT = {hand['slope_v'] * 1e3:.0f} mV. The ripple falls in "
                         f"proportion to the collector filter capacitance, so each filter capacitor must grow from "
                         f"2.4 pF to {hand['filter_pf']:.1f} pF (cap_cmim about "
                         f"{(hand['filter_pf'] / 1.5e-3) ** 0.5:.0f} um square) at the present cascodes and tail.")
    return lines


def area_rows(table):
    rows = [[name, basis, f"{value:,.0f}"] for name, basis, value in table["rows"]]
    rows.append(["device level, total", "", f"{table['devices_um2']:,.0f}"])
    rows += [[name, basis, f"{value:,.0f}"] for name, basis, value in table["mim_rows"]]
    rows.append(["MIM, total", "", f"{table['mim_um2']:,.0f}"])
    rows.append(["block, MIM over the devices", "", f"{table['over_um2']:,.0f}"])
    rows.append(["block, MIM beside the devices", "", f"{table['beside_um2']:,.0f}"])
    return rows


def area_verdict(table):
    over = "fits" if table["over_um2"] <= table["limit_um2"] else "DOES NOT FIT"
    beside = "fits" if table["beside_um2"] <= table["limit_um2"] else "does not fit"
    side = "fits" if table["widest_um"] <= 150 else "DOES NOT FIT"
    return (f"With the MIM capacitors over the devices the block needs {table['over_um2']:,.0f} um2 and {over} in "
            f"{table['limit_um2']:,.0f} um2. Beside the devices it would need {table['beside_um2']:,.0f} um2 and "
            f"{beside}. The longest side of any primitive is {table['widest_um']:.1f} um, which {side} in 150 um.")


def columns(header, rows):
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    return ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [header] + rows]


def _pick_line(context):
    pick = context["pick"]
    return (f"The pick is {pick.units} npn13G2 units a side and a 7:8 mirror of W {pick.mirror.width_um:g} um, "
            f"L {pick.mirror.length_um:g} um, the least layout area ({pick.area_um2:,.0f} um2 of array and mirror "
            f"outline) among the candidates that meet the budget at every temperature.")


def _bound_line(context):
    bound = context["bound"]
    parts = ", ".join(f"{bound[temp]['ohm'] / 1e6:.0f} Mohm at {temp:g} degC (mirror {bound[temp]['pmos'] / 1e6:.0f}, "
                      f"cascode {bound[temp]['cascode'] / 1e6:.0f})" for temp in context["temps"])
    return ("r_out at cd is bounded by hand from below. The mirror's output is 8 units of W 2 um, L 2 um (the "
            "shortest candidate) and the cascode is W 2 um, L 1 um, each at the driven side's current with its ro "
            "from an ngspice drain sweep. The cascode is taken as ro (1 + gm ro), as if the HBT collector were no "
            "better than the cascode's own ro. The clamp is left out, because it is a W 0.15 um, L 20 um diode at "
            f"M6's gate voltage and carries about 1/500 of M6's current. The bound is {parts}.")


def text(context):
    temps, budget = context["temps"], context["budget"]
    pick = context["pick"]
    lines = ["Offset of the detector, one sigma, referred to v(bd) - v(br)"]
    header = ["contributor"] + [f"{temp:g} degC (uV)" for temp in temps] + ["basis"]
    lines += columns(header, offset_rows(pick.contributors, temps))
    lines += [""] + verdicts(pick.contributors, temps, budget) + ["", TAIL, "", _bound_line(context), ""]
    lines += ["Candidates (|mean| + 3 sigma + margin in mV)"]
    lines += columns(["N", "mirror unit", "area um2"] + [f"{temp:g} degC" for temp in temps] + ["met"],
                     candidate_rows(context))
    lines += ["", _pick_line(context), context["frozen"]["line"], ""]
    lines += [f"Decision delay and ripple at cd, {FORCED_V * 1e3:g} mV forced against the signal"]
    lines += columns(["corner", "v(bd)-v(br) mV", "e V", "delay us", "limit us", "ripple mVpp", "limit mVpp"],
                     transient_rows(context))
    lines += transient_verdicts(context) + ["", "Area"]
    lines += columns(["item", "basis", "um2"], area_rows(context["table"]))
    lines += [area_verdict(context["table"]), "", "npn13G2 unit (Nx = 1)"]
    for corner, table in context["hbt_rows"]:
        for row in table:
            lines.append(f"  {corner:12s} {row['ic_na']:5.1f} nA  VBE {row['vbe_mv']:6.1f} mV  "
                         f"gm {row['gm_ns']:7.2f} nS  IB {row['ib_pa']:7.3f} pA  beta {row['beta']:5.0f}")
    lines += ["", context["note"]]
    return "\n".join(lines)


def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def rst(context):
    temps, budget, command = context["temps"], context["budget"], context["command"]
    pick, operating = context["pick"], context["operating"]
    made = f"(made by ``{command}``)"
    lines = ["Sizing report", "=============", "",
             "The detector compares a driven and a replica array of npn13G2 units that share one emitter node, one "
             "NMOS tail and the emitter filter Cf. Their collectors pass through matched NMOS cascodes into a 7:8 "
             "PMOS mirror, so the first stage trips where the driven side carries k = 8/7 times the replica's "
             "current, at VTH = VT ln k of v(bd) - v(br). This report sizes the array and the mirror for the offset, "
             "checks the decision delay and the carrier ripple, and adds up the area.", "",
             f"You regenerate every figure here with ``{command}``, which runs the kit's models in ngspice, reads "
             "the kit's mismatch parameters from its model files and builds the primitives. Change the script, not "
             "this file.", "", OLD, "",
             "Offset budget", "-------------", "",
             f"The offset limit is {budget.limit_v * 1e3:g} mV of |mean| + 3 sigma at 0, 27 and 60 degC. The "
             f"prediction keeps {budget.mean_v * 1e3:g} mV for the mean and {budget.in_hand_v * 1e3:g} mV in hand, "
             f"which leaves a sigma of {budget.sigma_v * 1e3:.3f} mV. The figures below are one sigma in uV, "
             f"referred to v(bd) - v(br) at the typical corner, for the picked sizes {made}. The operating point "
             f"is a {operating.tail_a * 1e9:g} nA tail and a {operating.reference_a * 1e9:g} nA reference branch.",
             ""]
    header = ["Contributor"] + [f"{temp:g} degC" for temp in temps] + ["Basis"]
    lines += _table(header, offset_rows(pick.contributors, temps)) + [""]
    lines += verdicts(pick.contributors, temps, budget, "- ") + [""]
    lines += ["The mirror's input-referred sigma is VT sqrt((gm/ID sigma_Vth)^2 + sigma_beta^2) for one unit, "
              "times sqrt(1/7 + 1/8) for the two groups. In weak inversion gm/ID = 1/(n VT), so the threshold part "
              "is sigma_Vth over n. gm/ID is read from the PMOS table at the unit's current density.", "",
              TAIL, "", _bound_line(context), "",
              "Array and mirror", "----------------", "",
              f"Each candidate is an array of N units a side (64, 80 or 96) with a 7:8 mirror of a unit that the "
              f"kit's PCell accepts. A mirror whose row is wider than 150 um is rejected. The area is the array's "
              f"outline plus the mirror's, both built with the primitives {made}.", ""]
    lines += _table(["N", "Mirror unit", "Area (um2)"] + [f"{temp:g} degC (mV)" for temp in temps] + ["Met"],
                    candidate_rows(context)) + [""]
    lines += [_pick_line(context), context["frozen"]["line"], ""]
    lines += ["Decision delay and ripple", "-------------------------", "",
              f"The block netlist is simulated at slow_hot and slow_cold from a supply ramp of 0 V to vdd in 10 us, "
              f"because the self-biased reference has a zero-current state and a bare operating point is unreliable. "
              f"After 1 ms of settling, rf is driven from 50 ohm with a 1 MHz carrier of 35.6 mV open-circuit peak "
              f"(-25 dBm available). An ideal source holds br at v(vb) less a value chosen from two settling runs, "
              f"so that v(bd) - v(br) sits at {FORCED_V * 1e3:g} mV against the signal. The delay runs from the "
              f"carrier's start to out crossing vdd/2. The ripple is the peak-to-peak of v(cd) less its one-period "
              f"moving average over the five carrier periods before the trip {made}. The delay must stay within "
              f"half of the {SAMPLE_S * 1e6:g} us at which a bit is sampled, and the ripple within half of n VT "
              f"of the gain stage.", ""]
    lines += _table(["Corner", "v(bd) - v(br) (mV)", "e (V)", "Delay (us)", "Limit (us)", "Ripple (mV pp)",
                     "Limit (mV pp)"], transient_rows(context)) + [""]
    lines += [f"- {line}" for line in transient_verdicts(context)] + [""]
    lines += ["Area", "----", "",
              f"The primitives are built at the sizes of levelwake/blocks/wur.py and their outlines are read from the "
              f"built cells {made}. The coupling capacitors Cc and Cc' are counted by the outline of their "
              f"cap_pair array (guard None), and every other MIM by its plate in the block netlist {BLOCK}. The "
              f"bias and comparator MOS devices of tests/cases/wur_reference.spice are counted by gate area times "
              f"an overhead for diffusion, contacts and spacing. Note that MIM can sit over the devices.", ""]
    lines += _table(["Item", "Basis", "Area (um2)"], area_rows(context["table"])) + [""]
    lines += [area_verdict(context["table"]), ""]
    lines += ["Extrapolation", "-------------", "", context["note"], ""]
    lines += ["npn13G2 unit", "------------", "",
              f"One npn13G2 with Nx = 1, collector at half the supply, swept in its base voltage {made}.", ""]
    hbt = [[corner, f"{row['ic_na']:g}", f"{row['vbe_mv']:.1f}", f"{row['gm_ns']:.2f}", f"{row['ib_pa']:.3f}",
            f"{row['beta']:.0f}"] for corner, table in context["hbt_rows"] for row in table]
    lines += _table(["Corner", "IC (nA)", "VBE (mV)", "gm (nS)", "IB (pA)", "beta"], hbt) + [""]
    lines += ["gm/ID", "-----", "",
              "gm/ID of each device, 2 um wide and swept in its gate with the drain at half the supply, at the "
              f"typical corner and three current densities from weak to strong inversion {made}.", ""]
    lines += _table(["Device", "L (um)", "1 nA/um", "100 nA/um", "1 uA/um"], context["mos_rows"]) + [""]
    lines += [".. include:: sizing_mc.rst", ""]
    return "\n".join(lines)


def mc_rst(result, command, block=None, seed=None):
    lines = ["Monte Carlo of the pair", "-----------------------", "",
             f"This section is written by ``{command}``. It runs ``signoff sim`` on the extracted ``hbt_abba2`` "
             "(8 npn13G2 units a side) with the bench ``benches/pair_offset.sp`` at the typical corner, and "
             "compares the sigma of the base-emitter voltage difference with the prediction VT 0.1 sqrt(2/8).", ""]
    lines += _table(["Samples", "Mean (mV)", "Sigma (mV)", "Standard error of sigma (mV)", "Prediction (mV)",
                     "Agrees"],
                    [[str(result["samples"]), f"{result['mean_mv']:.3f}", f"{result['sigma_mv']:.3f}",
                      f"{result['error_mv']:.3f}", f"{result['predicted_mv']:.3f}",
                      f"{'yes' if result['agrees'] else 'NO'}, within {result['spread']:g} standard errors"]])
    if block:
        lines += block_mc_rst(block, command, seed)
    return "\n".join(lines + [""])


def block_mc_rst(block, command, seed):
    spread = next(iter(block.values()))["spread"]
    lines = ["", "Monte Carlo of the block's offset", "---------------------------------", "",
             f"The same command runs the offset bench of wur (``benches/wur_offset.sp``) on the schematic at the "
             f"typical corner with ``signoff sim signoff/wur.toml offset --seed {seed} --schematic`` at each "
             "temperature, and reads ``offset_mv`` (the rising trip less VTH(T)) from every run. The prediction is "
             "the root sum of squares of the sizing script's contributors above, and the mean is held to the "
             f"part of the budget kept for it. Mean and sigma are given with {spread:g} standard errors of the sample "
             f"count, and each agrees when the prediction lies within that interval. A run that stops fails the "
             "comparison.", ""]
    rows = []
    for temp, found in block.items():
        stopped = len(found["stopped"])
        rows.append([f"{temp:g}", f"{found['finished']} of {found['samples']}",
                     f"{found['mean_mv']:.3f} +- {spread * found['mean_error_mv']:.3f}",
                     f"{found['mean_budget_mv']:.2f}", "yes" if found["mean_agrees"] else "NO",
                     f"{found['sigma_mv']:.3f} +- {spread * found['sigma_error_mv']:.3f}",
                     f"{found['predicted_mv']:.3f}", "yes" if found["sigma_agrees"] else "NO",
                     f"{found['worst_mv']:.3f}" + ("" if not stopped else f" ({stopped} stopped)")])
    lines += _table(["Temperature (degC)", "Runs finished", "Mean (mV)", "Mean kept (mV)", "Mean agrees",
                     "Sigma (mV)", "Prediction (mV)", "Sigma agrees", "abs(mean) + 3 sigma (mV)"], rows)
    stopped = [name for found in block.values() for name in found["stopped"]]
    if stopped:
        lines += ["", "These runs stopped: " + ", ".join(stopped) + "."]
    return lines

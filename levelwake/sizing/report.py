"""Text and reStructuredText of the sizing report."""

from levelwake.sizing.offset import UNITS_PER_SIDE, budget_met, largest, total

NOTE = ("The npn13G2 units run at {low:.0f} mV to {high:.0f} mV of VBE between 0.2 nA and 2 nA a unit over the "
        "corners, below the 0.65 V to 0.96 V for which the kit states its model. The mismatch, the current gain and "
        "the rectification of the detector are therefore extrapolated from the model.")


def _basis(item):
    if item.size is not None and item.size.width_um:
        return f"{item.size}" + ("" if item.met else ", the largest searched, still over its share")
    return item.note or ""


def offset_rows(contributors, temps):
    rows = [[item.name] + [f"{item.sigma_v[temp] * 1e6:.1f}" for temp in temps] + [_basis(item)]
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


def picks(contributors):
    """A paragraph on the sizes picked and the contributors left over their share."""
    pair = contributors[0]
    mos = [item for item in contributors[1:] if item.size is not None and item.size.width_um]
    over = [item.name for item in mos if not item.met]
    gate = sum(2 * item.size.area_um2 for item in mos)
    text = (f"The script picks {pair.size.units} npn13G2 units a side, the fewest of "
            f"{', '.join(str(count) for count in UNITS_PER_SIDE)} that meets the limit at every temperature with "
            f"the MOS sizes in the table, and the MOS pairs take {gate:,.0f} um2 of gate between them.")
    if over:
        text += (f" The {' and the '.join(over)} stay over their share even at the largest size searched. At "
                 "tens of nA a device stays in weak inversion for any channel up to the kit's 10 um, so its "
                 "threshold mismatch reaches the output through a gm/ID near its ceiling, and only a longer "
                 "stacked channel or source degeneration can lower it.")
    return text


def text(contributors, temps, budget, hbt_rows, note):
    header = ["contributor"] + [f"{temp:g} degC (uV)" for temp in temps] + ["size"]
    rows = offset_rows(contributors, temps)
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    lines = ["Offset of the detector, one sigma, referred to det - ref"]
    for row in [header] + rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines += [""] + verdicts(contributors, temps, budget) + ["", picks(contributors), "", "npn13G2 unit (Nx = 1)"]
    for corner, table in hbt_rows:
        for row in table:
            lines.append(f"  {corner:12s} {row['ic_na']:4.1f} nA  VBE {row['vbe_mv']:6.1f} mV  gm {row['gm_ns']:6.2f} nS"
                         f"  IB {row['ib_pa']:6.3f} pA  beta {row['beta']:5.0f}")
    lines += ["", note]
    return "\n".join(lines)


def _table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def rst(contributors, temps, budget, hbt_rows, note, mos_rows, command):
    lines = ["Sizing report", "=============", "",
             f"This report is written by ``{command}``, which runs the kit's models in ngspice and reads the "
             "kit's mismatch parameters from its model files. Change the script, not this file.", "",
             "Offset budget", "-------------", "",
             f"The offset limit is {budget.limit_v * 1e3:g} mV of |mean| + 3 sigma. The prediction keeps "
             f"{budget.mean_v * 1e3:g} mV for the mean and {budget.in_hand_v * 1e3:g} mV in hand for the uncertainty "
             f"of a 40-sample Monte Carlo, which leaves a sigma of {budget.sigma_v * 1e3:.3f} mV. Every contributor "
             f"other than the HBT pair is sized for an equal part of {budget.others_v * 1e3:g} mV. Each figure "
             "is one sigma, in uV, referred to det - ref at the typical corner.", ""]
    header = ["Contributor"] + [f"{temp:g} degC" for temp in temps] + ["Size or basis"]
    lines += _table(header, offset_rows(contributors, temps)) + [""]
    lines += verdicts(contributors, temps, budget, "- ") + [""]
    lines += [picks(contributors), ""]
    lines += ["Extrapolation", "-------------", "", note, ""]
    lines += ["npn13G2 unit", "------------", "",
              "One npn13G2 with Nx = 1, collector at half the supply, swept in its base voltage.", ""]
    hbt = [[corner, f"{row['ic_na']:g}", f"{row['vbe_mv']:.1f}", f"{row['gm_ns']:.2f}", f"{row['ib_pa']:.3f}",
            f"{row['beta']:.0f}"] for corner, table in hbt_rows for row in table]
    lines += _table(["Corner", "IC (nA)", "VBE (mV)", "gm (nS)", "IB (pA)", "beta"], hbt) + [""]
    lines += ["gm/ID", "-----", "",
              "gm/ID of each device, 2 um wide and swept in its gate with the drain at half the supply, at the "
              "typical corner and three current densities from weak to strong inversion.", ""]
    lines += _table(["Device", "L (um)", "1 nA/um", "100 nA/um", "1 uA/um"], mos_rows) + [""]
    lines += [".. include:: sizing_mc.rst", ""]
    return "\n".join(lines)


def mc_rst(result, command):
    lines = ["Monte Carlo of the pair", "-----------------------", "",
             f"This section is written by ``{command}``. It runs ``signoff sim`` on the extracted ``hbt_abba2`` "
             "(8 npn13G2 units a side) with the bench ``benches/pair_offset.sp`` at the typical corner, and "
             "compares the sigma of the base-emitter voltage difference with the prediction VT 0.1 sqrt(2/8).", ""]
    lines += _table(["Samples", "Mean (mV)", "Sigma (mV)", "Standard error of sigma (mV)", "Prediction (mV)",
                     "Agrees"],
                    [[str(result["samples"]), f"{result['mean_mv']:.3f}", f"{result['sigma_mv']:.3f}",
                      f"{result['error_mv']:.3f}", f"{result['predicted_mv']:.3f}",
                      f"{'yes' if result['agrees'] else 'NO'}, within {result['spread']:g} standard errors"]])
    return "\n".join(lines + [""])

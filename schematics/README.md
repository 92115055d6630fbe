# schematics

`wur.sch` is the xschem schematic of the wake-up detector `wur`. The top row holds the detector pair with its coupling capacitors, base resistors, cascodes and tail, followed by the PMOS mirror, the clamp, the gain stage and the two output inverters, so the signal runs from `rf` on the left to `out` on the right. The bottom row holds the self-biased reference with its start-up circuit and the base bias generator. Supply rails run along the top and bottom of each row, and nets that cross groups are joined by labels (`bd`, `br`, `e`, `cd`, `cr`, `vb`, `vcas`, `n`, `p`, `su`, `g`, `gb`).

The build netlists the schematic with `netlist_schematic` in `levelwake/blocks/wur.py` and appends the primitive subcircuits that it writes to `build/wur/`.

## Files

| File | Contents |
|---|---|
| `wur.sch` | Block schematic |
| `wur.sym` | Block symbol, which also sets the port order of `.subckt wur` |
| `wur_pair.sym` | Detector pair array `wur_pair` |
| `wur_mirror.sym` | PMOS mirror `wur_mirror` (7:8) |
| `res_pair.sym` | Matched resistor pair, netlisted as the cell named in its `cell` attribute (`wur_rb` or `wur_rref`) |
| `xschemrc` | Symbol path (xschem devices, the IHP SG13G2 kit under `PDK_ROOT`, this folder) and the setting that netlists the top level as a subcircuit |

## Ports

| Port | Direction | Function |
|---|---|---|
| `rf` | in | RF input, coupled to the driven base `bd` |
| `out` | out | Wake-up output |
| `br` | in | Replica base, decoupled to `vss` on chip |
| `vdd` | inout | Supply |
| `vss` | inout | Ground and substrate |

## Netlisting by hand

Run this from the repository root, with `PDK_ROOT` set:

```
mkdir -p /tmp/xschem_home/.xschem
HOME=/tmp/xschem_home xschem --rcfile schematics/xschemrc -n -s -q -x --tcl 'set undo_type memory' \
    -o /tmp/wur_netlist -N wur_top.spice schematics/wur.sch
```

A HOME without a `.xschem` folder can make xschem exit 1 without writing a netlist, and many runs started within one second can fail unless the undo buffer is kept in memory. xschem also exits with a non-zero status when a pin is left open. To edit the schematic, open it with `xschem --rcfile schematics/xschemrc schematics/wur.sch`.

## Conventions

The primitive symbols are of type `primitive`, so each one netlists as a single `x` line and xschem never looks for a schematic below it. Every kit device carries its own `format` attribute, which leaves out the `m=@m` term of the kit symbol, because the block netlist must carry no multiplier. A group of identical devices is drawn as one instance with a comma-separated name (such as `mt1,mt2,...,mt8`), which xschem expands into one line per device. The texts of the three largest groups are hidden, and a note beside each gives the names and the size.

`tests/test_schematic.py` compares the netlist with `tests/cases/wur_reference.spice` device by device, so a change to the circuit must be made in both files.

# levelwake

levelwake is a Python library of matched layout primitives for the IHP SG13G2 open PDK. A primitive takes its devices from the kit's own PCells, places them in a common-centroid array with dummies and a guard ring, routes each group to ports labelled on metal, and writes a SPICE subcircuit from its parameters. All four are built: the npn13G2 pair `hbt_pair`, the MOS current mirror `mirror`, the MIM capacitor array `cap_array` and the poly resistor array `res_array`.

The library is proved by `wur`, a 2.4 GHz OOK wake-up detector built from these primitives. Its driven and replica detectors are matched npn13G2 arrays that share one emitter, and the offset between the two arrays, rather than the threshold of one device, sets its sensitivity. The block has a schematic, its benches and a layout of 150 um by 150 um that passes DRC and LVS, and every row of its specification is judged on the extracted netlist of that layout. The rows that the extracted input network misses stand open in `signoff/pending`.

## What the machine needs

- `PDK_ROOT` pointing at a folder that holds the `ihp-sg13g2` kit (CI uses `/opt/pdk`).
- KLayout on `PATH`. levelwake runs the kit's PCells in it.
- xschem on `PATH`, which netlists the block's schematic.
- Python 3.10 or newer, with the `venv` module.
- The sign-off tool `signoff`, installed on the machine and described by `signoff help`. Because it runs the kit's KLayout DRC deck, Magic and netgen for LVS and extraction, and ngspice, `magic`, `netgen` and `ngspice` must be on `PATH` as well.

## Setting up

On a fresh machine you need two commands:

```
make
make test
```

`make` creates `.venv`, installs levelwake into it together with gdstk, klayout, numpy and pytest from PyPI, builds the layout and SPICE netlist of every demo cell into `build/prim/`, runs the matching check on each of them, and runs `signoff run signoff/prim.toml`. It then builds the block's netlist `build/wur.spice` and runs `signoff run signoff/wur.toml`. Every package the project names is served by PyPI, and none is replaced by a substitute from another source. If `python3` is older than 3.10, name a newer interpreter with `PYTHON` (for example `make PYTHON=python3.11`).

`make test` builds `build/wur.spice`, runs the unit tests with pytest and then the same build and sign-off, the comparisons of `make compare` and the sizing script. This is what CI runs, through `.ci/run`. That script installs make, python3-venv and git with apt-get, stops if klayout, signoff, magic, netgen, ngspice or xschem is missing, and prints `signoff/pending` before the run.

## Reading the sign-off

The last line of a `signoff` run is its verdict.

| Last line | Meaning |
|---|---|
| `SIGNOFF PASS` | Every check passed or had nothing to judge. Only this run is signed off. |
| `SIGNOFF OPEN` | Checks failed, and every one of them is listed in `signoff/pending`. The exit status is 0. |
| `SIGNOFF PARTIAL` | `--only` left checks out, as `make drc`, `make lvs` and `make pex` do. |
| `SIGNOFF FAIL` | A check failed that is not on the pending list. The exit status is 1. |
| `SIGNOFF ERROR` | The configuration could not be read. The exit status is 2. |

A check that cannot run, because of a missing file, a crash or a time-out, fails. Each run empties `build/signoff/prim/` (or `build/signoff/wur/`) first and then writes `report.json` there, with the verdict, the figures and every item, next to each tool's script and log.

`signoff/pending` holds every open item of the project, one row each, with a key and then its reason. A key of the form `NAME:CHECK` or `NAME:CHECK:ITEM` names a check of the configuration `prim` or `wur`, and `*` stands for any name or item. For example, `wur:spec:startup` is the `startup` row of the detector's specification. Every row of it that has no bench yet stands under its own `wur:spec:ROW` key. Keys that begin with `levelwake:` are the project's own record of parts that are not built yet, such as `levelwake:fault:emitter_halved`, and `levelwake:miss:` rows list test cases that are known to fail. An open item is still run and printed. A row must be removed as soon as nothing under it fails. The pending list is locked along with the specification. Your copy may drop or narrow a row (a locked row that ends in `*`, such as `levelwake:miss:*`, lets you list items under it), and the only other row you may add is one whose reason begins with `tool:`.

`make lock` runs `signoff lock`. It compares the copied specification files (`signoff/prim.limits.toml` and `signoff/wur.limits.toml`) with their locked originals and checks that every row of `signoff/pending` falls under a locked row. Never edit the two limits files, because a changed copy fails the lock.

## Make targets

| Command | What it does |
|---|---|
| `make` | Creates the environment, builds every demo cell, runs the matching check, runs `signoff run signoff/prim.toml`, builds the block's layout and netlists, runs `make check-wur` and `signoff run signoff/wur.toml`, then `make compare` and `make sizing`. |
| `make wur` | Builds the block's primitives into `build/wur/` and netlists `schematics/wur.sch` with xschem into `build/wur.spice`. |
| `make signoff-wur` | Builds `build/wur_extracted.spice` and runs `signoff run signoff/wur.toml`: DRC, LVS and extraction of the block, and every row on the extracted netlist. |
| `make check-wur` | Builds `build/wur.gds` and runs the matching check on its `wur_pair` cell. |
| `make layout-wur` | Runs `make check-wur`, builds `build/wur_extracted.spice` and runs `signoff run signoff/wur.toml --only drc,lvs,pex`, while you work on the layout. |
| `make vth` | Runs the offset bench nominally on the schematic at the typical corner at 0, 27 and 60 degC, and rewrites `benches/wur_vth.csv`, the rising trips that the offset row subtracts as VTH(T). |
| `make check` | Builds the demo cells and runs the matching check on each GDS. |
| `make test` | Runs pytest, then the same build and sign-off, then `make compare` and `make sizing`. |
| `make compare` | Simulates each primitive bench at the typical corner on the extracted netlist and on the schematic, and compares both with a hand calculation from the kit's sheet values. |
| `make drc` | Builds the demo cells and runs `signoff run signoff/prim.toml --only drc`. |
| `make lvs` | The same with `--only lvs`. |
| `make pex` | The same with `--only pex`. |
| `make sizing` | Runs the gm/ID and npn13G2 sweeps, predicts the detector's offset, simulates its decision delay and carrier ripple and prints the area table. |
| `make mc N=500` | Rewrites `doc/sizing.rst`, then runs the pair's and the block's offset Monte Carlo with N samples, compares each with the prediction and rewrites `doc/sizing_mc.rst`. |
| `make lock` | Runs `signoff lock`. |
| `make clean` | Removes `build/`. The environment in `.venv` is kept. |
| `python -m levelwake.build hbt_abba --out build/prim/hbt_abba.gds` | Builds one demo cell and writes its subcircuit beside it (`build/prim/hbt_abba.spice`). |
| `python -m levelwake.build wur --out build/wur.gds` | Builds the block's layout and writes its schematic netlist beside it (`build/wur.spice`). |

`make drc`, `make lvs` and `make pex` act on the primitives only. `make layout-wur` runs the same groups on the block. Run the build command from the repository root with the environment's Python (`.venv/bin/python`, or `python` after `source .venv/bin/activate`). It makes the device cells in `build/run/CELL/` unless you give another folder with `--run-dir`.

## Using hbt_pair

```python
from levelwake.prim import hbt_pair

cell = hbt_pair("npn13G2", pattern="ABBA/BAAB", dummies=1, name="input_pair")
cell.write("build/input_pair.gds")
```

`cell.write` writes the GDS and the subcircuit beside it (`build/input_pair.spice`). `cell.ports` lists the ports in subcircuit order, and `cell.info` holds the unit counts, the pitch and the outline in um.

| Parameter | Default | Meaning |
|---|---|---|
| `model` | none | Device model. Only `"npn13G2"` is taken. |
| `pattern` | `"ABBA"` | Units of group A and group B, with rows separated by `/`. The first row is placed at the bottom. |
| `dummies` | `1` | Dummy units at each end of every row. |
| `guard` | `"ptap"` | Guard ring. Only `"ptap"` is taken. |
| `nx` | `1` | `Nx` of each unit's PCell, within the range the kit's PCell accepts (1 to 10 in the installed kit). |
| `name` | `"hbt_pair"` | Keyword only. Name of the top cell and the subcircuit. |
| `run_dir` | `build/run/NAME` | Keyword only. Folder in which the kit's PCells are run and kept for reuse. |

| Port | Layer | Connects |
|---|---|---|
| `ca` | Metal5 | collectors of group A |
| `ba` | Metal5 | bases of group A |
| `ea` | Metal5 | emitters of group A |
| `cb` | Metal5 | collectors of group B |
| `bb` | Metal5 | bases of group B |
| `eb` | Metal5 | emitters of group B |
| `sub` | Metal1 | substrate, unit rings, guard ring and every terminal of the dummies |

### Placement

Each unit is one npn13G2 PCell with `Nx = nx`, drawn by KLayout from the kit and placed by gdstk on the kit's 5 nm grid. For `Nx = 1` the columns are 7.1 um apart and the rows 7.51 um. Every row has `dummies` dummy units at each end, with all four terminals of each dummy on `sub`. The p+ ring that each unit carries is contacted, and one Metal1 sheet joins all of these rings to a contacted ptap guard ring around the array. Via stacks take the emitter, collector and base of every A and B unit up to Metal4 tracks along its row, with one pair of tracks (A and B) for each terminal and row. The tracks end on Metal5 trunks outside the guard ring, the A side on the left and the B side on the right. The six group ports are labelled on the trunks, and `sub` is labelled on the Metal1 of the guard ring.

### Netlist

The subcircuit is written from the parameters, not extracted from the layout. It holds one npn13G2 instance for every unit, dummies included, each with `Nx = nx`, in the port order `ca ba ea cb bb eb sub`. Units are never merged with `m=` or a larger `Nx`. The kit's npn13G2 mismatch model draws the area of each instance with its own 10 % deviation, and only separate instances average it out.

### Errors

Every bad argument raises `levelwake.LevelwakeError` before anything is run or written. The error is raised for:

- a model the kit does not have (such as `nokit`), or a kit model other than npn13G2,
- a pattern that is empty or garbled (letters other than A and B, an empty row, rows of unequal length),
- a pattern with unequal counts of A and B, or with no common centroid of the two groups,
- a number of dummies that is negative or not a whole number,
- an `nx` outside the range of the PCell, which is read from the kit,
- a guard other than `"ptap"`.

A missing `PDK_ROOT`, a kit folder that is not there and a missing KLayout raise the same error.

## Using mirror

```python
from levelwake.prim import mirror

cell = mirror("sg13_lv_pmos", "1u", "4u", ratio="1:1:2", centroid=True, guard="ntap", name="load")
cell.write("build/load.gds")
```

A mirror is built from one unit device (one PCell with `ng = 1`, of width `w` and length `l`) for each step of the ratio, so the ratio `1:1:2` asks for one, one and two units in the branches `d0`, `d1` and `d2`. With `centroid=True` the branches share one centroid. Where every term is even, or only one is odd, one row that reads the same from both ends keeps the counts (`2:2` gives `ABBA`, and `1:2` gives `BAB`). Otherwise every term is doubled and placed in two rows, the second the first turned through 180 degrees, so `1:1:2` becomes 2, 2 and 4 units as `ABCC/CCBA`. `cell.info["rows"]` and `cell.info["doubled"]` tell you which was chosen. With `centroid=False` the units stand in one row in branch order.

| Parameter | Default | Meaning |
|---|---|---|
| `model` | none | `"sg13_lv_pmos"` or `"sg13_lv_nmos"`. |
| `w`, `l` | none | Width and length of a unit, as a string with its unit (`"1u"`, `"500n"`), on the 5 nm grid and within the kit's range (0.15 um to 10 um wide, 0.13 um to 10 um long). |
| `ratio` | `"1:1:2"` | Units of each branch, whole numbers from 1 joined by `:`, at most eight terms. |
| `centroid` | `True` | Common centroid, doubling where needed. |
| `guard` | `"ntap"` | `"ntap"` around PMOS, whose body is the n well, and `"ptap"` around NMOS. |

| Port | Layer | Connects |
|---|---|---|
| `d0` | Metal4 | drains of the first branch, meant to be tied to `g` as the diode |
| `d1`, `d2`, ... | Metal4 | drains of the other branches |
| `g` | Metal4 | every gate |
| `s` | Metal4 | every source, and the drain, gate and source of each dummy |
| `b` | Metal1 | the tap ring (the n well of a PMOS mirror, the substrate of an NMOS one) |

Every unit has the same orientation, with its source on the left. The PCell draws neither a gate contact nor a well tap, so the gate is extended above the channel to a contact and a Metal1 pad, and a contacted ring of n+ diffusion in one n well (PMOS) or of p+ diffusion (NMOS) surrounds the array. Each row has one dummy at each end. The gates run on a Metal2 track above each row, and the sources and each branch's drains on Metal3 tracks below it. The tracks end on Metal4 trunks outside the ring, `g` and `s` on the left and the drains on the right. The subcircuit holds one instance a unit, never `m=`.

A bad model, length, ratio or guard raises `levelwake.LevelwakeError` before anything is written.

The bench `benches/mirror_ratio.sp` feeds 30 nA into the diode branch of the extracted `mirror_p112`, holds `d1` and `d2` at the diode's voltage, and prints `d1_d0` and `d2_d0`. The rows `mirror_ratio_d1` (0.98 to 1.02) and `mirror_ratio_d2` (1.96 to 2.04) in `signoff/prim.toml` hold them at every corner. `make compare` runs the bench at the typical corner on the extracted netlist and on the schematic, and requires the two to agree within 1 % and each ratio to lie within 5 % of its unit count.

## Using cap_array

```python
from levelwake.prim import cap_array

cell = cap_array(model="cap_cmim", units=[16, 16], centroid=True, unit="12.9u", guard=None, name="coupling")
```

Each entry of `units` is one capacitor, made of that many square cap_cmim cells of side `unit` (10 um by default, from 1.145 um, whose square just holds the kit's least MIM area of 1.3 um2, up to the kit's largest MIM of 75 um by 75 um). The cells stand on the most nearly square grid that holds them all. With `centroid=True` the grid is symmetric through its centre, which needs every count even, or one odd count on a grid with a centre cell, and any other set of counts raises an error.

| Parameter | Default | Meaning |
|---|---|---|
| `model` | `"cap_cmim"` | Device model. Only `"cap_cmim"` is taken. |
| `units` | `(4, 4)` | Unit cells of each capacitor, at most eight capacitors. |
| `centroid` | `True` | Common centroid of all capacitors. |
| `unit` | `"10u"` | Side of the square unit cell, on the 5 nm grid. |
| `guard` | `"ptap"` | `"ptap"` for a contacted ptap ring on `sub`, or `None` for no diffusion at all. |
| `name` | `"cap_array"` | Keyword only. Name of the top cell and the subcircuit. |
| `run_dir` | `build/run/NAME` | Keyword only. Folder in which the kit's PCells are run. |

| Port | Layer | Connects |
|---|---|---|
| `a1`, `b1`, ... | Metal3 | top plates (TopMetal1) of the first, second, ... capacitor |
| `a2`, `b2`, ... | Metal3 | bottom plates (Metal5) of the same capacitors |
| `sub` | Metal1 (ptap) or Metal5 (`None`) | both plates of every dummy, and the ptap ring where there is one |

A frame of dummy strips surrounds the grid: one strip at each end of every row and one below and above every column. Each strip is a cap_cmim 1.14 um wide, the narrowest MIM that holds one Vmim with its enclosure (MIM.a and MIM.d), and as long as the unit. The strips stand as far from the units as the units stand from each other, or a little further where the TopMetal1 space needs it. One Metal5 ring joins their bottom plates and one TopMetal1 ring, 1.64 um wide (TM1.a), joins their top plates, and a TopVia1 at each corner ties the two rings, so both plates of every dummy are on `sub`. With `guard="ptap"` a contacted ptap ring runs 1 um outside the frame, and a via stack at each corner ties the frame to the ring's Metal1, where `sub` is labelled. With `guard=None` the cell holds no Activ, pSD, nSD, contact or Metal1, so it can be placed over other devices. `sub` is then labelled on the frame's Metal5, and you must tie it at the level above, normally to the ground of the substrate below. The extracted netlist of such a cell has an internal node `untied_substrate` for its capacitance to the substrate. The matching check takes the guard that the call asked for, from the demo's request or from `--guard ptap`, `ntap` or `none`. It requires a closed ring wherever a ring was asked for. Where `none` was asked for, it requires a MIM array with no Activ, pSD or nSD at all.

### Placement and routing

Each top plate leaves its cell at its foot on a TopMetal1 tab 1.64 um wide. A TopVia1 takes it to a Metal5 island 0.62 um wide in the gap below the row, and a Via4 stacked under the TopVia1 takes it on to a Metal4 track. Because the island is that short, it needs only the plain Metal5 space of 0.21 um (M5.b) from the plates. The gap holds one top-plate track for each capacitor. The first lies under the TopVia1 and the others are spread down the gap, so that the last is no nearer the next row's plates than the first is to its own. Each bottom plate drops through a Via4 to its own Metal4 track under the row, and these tracks are spread over the height of the plate. The order of the tracks turns by one place from row to row, so every capacitor takes each place equally often in an array with an even number of rows. Every track runs from its trunk only as far as the last unit it serves. The trunks are on Metal3 outside the ring, or outside the frame when there is no ring, the first, third, ... capacitor on the left and the others on the right.

The column pitch is set by the plates alone: the larger of the Metal5 space between two bottom plates (0.6 um where both are wider than 10 um over a run of more than 10 um, M5.f, and otherwise 0.24 um, M5.e) and the TopMetal1 space of 1.64 um (TM1.b). The row pitch is larger, because the tab's TopMetal1 must stay 1.64 um from the next row's top plate. A 12.9 um unit gives 14.7 um by 16.14 um, and a 5 um unit 6.68 um by 8.41 um. Every rule value is read from the kit's rule table. Each capacitor needs its own bottom-plate track under every row, so a 1.14 um unit takes at most five capacitors, and a call with more raises an error.

`python -m levelwake.build` prints the outline of each cap_array demo cell over the MIM of its capacitors, dummies not counted. `make layouts` at the dense-array issue printed the following.

| Cell | Outline (um) | MIM of the capacitors (um2) | Ratio |
|---|---|---|---|
| `cap_44` | 37.86 by 27.19 | 200.0 | 5.147 |
| `cap_cc` | 128.78 by 75.1 | 5325.1 | 1.816 |
| `cap_pair` | 125.78 by 71.7 | 5325.1 | 1.694 |

Before that issue, cap_44 and cap_cc had ratios of 15.1 and 4.0, with a ring of full-size dummy units and a routing channel below every row. The dense array has more coupling between its two capacitors, because the tracks of both run under every row. The run of `signoff run signoff/prim.toml` at the dense-array issue extracted the following wiring capacitance of cap_cc (the total of the pair of nets, in fF).

| Nets | a1 | a2 | b1 | b2 | sub |
|---|---|---|---|---|---|
| `a1` | | 35.0 | 56.3 | 12.4 | 28.1 |
| `a2` | 35.0 | | 10.1 | 77.6 | 52.8 |
| `b1` | 56.3 | 10.1 | | 33.1 | 31.8 |
| `b2` | 12.4 | 77.6 | 33.1 | | 50.0 |

The sparse array before it had 19.4 fF between `a1` and `b1` and 15.9 fF between `a2` and `b2`.

## Using res_array

```python
from levelwake.prim import res_array

cell = res_array(model="rppd", units=8, pattern="ABBAABBA", dummies=2, w="1u", l="10u", name="bias_pair")
```

Each letter of the one-row `pattern` is one straight unit bar of the kit's `rppd`, `rhigh` or `rsil` PCell, `w` wide and `l` long (1 um by 10 um by default, which the kit draws for all three). `units` must equal the length of the pattern, and the two groups must share a centroid. The units of a group are joined in series in the order of the pattern, alternately at their top and bottom heads, on Metal3 tracks above and below the row. `dummies` dummy bars stand at each end with both heads strapped on Metal1 to the ptap ring, which is `sub`. The ends `a1`, `a2`, `b1` and `b2` leave the ring on Metal4 tracks, the first ends to the left and the second to the right, and are labelled there. The subcircuit holds one instance a unit, with the body on `sub`.

## Primitive benches

| Bench | Cell | Figures | Rows in `signoff/prim.toml` |
|---|---|---|---|
| `benches/mirror_ratio.sp` | `mirror_p112` | `d1_d0`, `d2_d0` at 30 nA with the outputs at the diode voltage | 0.98 to 1.02, 1.96 to 2.04 |
| `benches/res_ratio.sp` | `res_abba8` | `ra_kohm`, `rb_kohm` and `ratio_ab` with 1 V across each | ratio 0.99 to 1.01 |
| `benches/cap_ratio.sp` | `cap_cc` | `ca_pf`, `cb_pf` and `ratio_ab` at 1 MHz | ratio 0.99 to 1.01 |

`signoff run` runs each bench at every corner of `signoff/prim.limits.toml` on the extracted netlist. `make compare` runs each again at the typical corner on the extracted netlist and on the schematic, and compares both with a hand calculation from the kit's own sheet values (`levelwake/hand.py`): the unit counts for the mirror, 250 ohm per square and 35 ohm um for each contact end of rppd, and 1.5 fF/um2 and 0.04 fF/um for cap_cmim. The extracted and schematic figures must agree within 1 % and the hand value within 5 %, except for the capacitor array, whose extracted figures must lie within 5 % of both because the extraction adds the capacitance of the routing. The run of `make compare` at the dense-array issue gave 10.557 kohm against 10.28 kohm by hand for each resistor, and 4.1024 pF (a) and 4.1018 pF (b) extracted against 4.0269 pF on the schematic and by hand for the capacitors, 1.84 % over.

## The detector block wur

The driven array (collectors cxd, bases bd) and the replica array (cxr, br) are 80 npn13G2 units a side in one common-centroid `hbt_pair`, with their emitters joined at e. An NMOS tail of eight units sinks about 160 nA from e at the typical corner, and Cf (8 pF of MIM) holds e at RF ground. Each collector passes through a matched NMOS cascode, whose gate is a filtered copy of the base bias, and carries a 2.4 pF MIM filter capacitor. A 7:8 PMOS `mirror` with its diode on cr faces cd, so the first stage trips where the driven side carries 8/7 of the replica's current, at VTH = VT ln(8/7) of v(bd) - v(br). A PMOS gain stage on cd against a sink from n, and two inverters, drive out. The gain stage's output g carries a 2 um by 2 um MIM, because with device capacitance alone its edge fell inside one 20 us time step and ngspice stopped in some mismatch samples (`benches/study/wur_pair_stop.py`); the offset and start-up benches now also hold the step to 2.5 us. The first inverter pulls gb down only through a limiter of two units from n into a 20 um by 20 um MIM, and up at once: g must stay high for about 5.5 us (fast_hot) to 13 us (slow_cold) before out rises (by hand: about 600 fF times the swing to the second inverter's threshold, over twice the unit current of the operating point), so the chatter of g on the simulation carrier's ripple at rising edges does not reach out, and a falling edge is not delayed. This is a pulse filter and not hysteresis: no hysteresis loop has been found that ngspice survives (`levelwake:miss:hysteresis_stop`). A 20 fF MIM loads out. A long PMOS diode clamps cd so that the cascodes stay in saturation while the carrier is present. Both bases hang from the bias vb through about 0.55 Mohm of rhigh each (`res_array`, 8 units a side). vb is the VBE of one npn13G2 unit at 40 nA plus 40 nA through R2, which is matched to the reference's Rref, so e stays 0.15 V to 0.2 V above vss. The reference is a 1:4 NMOS beta multiplier. Its start-up PMOS injects into the reference node n while the reference is dead, because then the off current of a leaker NMOS (W 1 um, L 1 um, gate on vss) exceeds that of the mirror device that pulls the start-up gate su up once the reference runs; an NMOS capacitor on su keeps it low while the supply ramps.

| Port | Direction | Description |
|---|---|---|
| `rf` | input | RF input through Cc (4 pF of MIM) to bd |
| `out` | output | high while the carrier is present, and from power-on (or a return of the supply) until the start-up has settled |
| `br` | analog input | replica base, for test only |
| `vdd` | supply | 1.2 V, 1.08 V to 1.32 V |
| `vss` | ground | ground and substrate |

The schematic is `schematics/wur.sch`. `make wur` builds the four primitives of the block at their sizes (`levelwake/blocks/wur.py`) and netlists the schematic with xschem, and the two together are `build/wur.spice`. `tests/cases/wur_reference.spice` lists the expected devices, and `tests/test_schematic.py` holds the netlist to it.

### Layout

`python -m levelwake.build wur --out build/wur.gds` (`levelwake/blocks/wur_layout.py`) builds the block in 150 um by 150 um. The HBT pair runs along the bottom with Cf and the two collector filters over it as MIM on one Metal5 sheet at vss. Above it, Cc and Cc' (a `cap_array` of 16 and 16 units with no ring, as the demo `cap_pair`) cover a strip that holds the small-device core cell, the reference resistors, Rb and the 7:8 mirror, so the RF coupling capacitor's plates lie nowhere over the replica's tracks. The core cell (`levelwake/blocks/wur_core.py`) holds every MOS device of the schematic, the cascode-bias resistors and the vb diode, with the long devices turned on end, and brings its 13 outside nets to Metal3 pads on its left edge. Top-level nets run on Metal3 lanes up the left margin and on Metal4 under the MIMs. The ports rf, out, br, vdd and vss are labelled on metal at the edge, and bd, br, e, cd and cr in the top cell. Every TopVia1 stands on a Metal5 island 0.62 um wide, also where it lands on one of the pair's 0.3 um collector trunks, and `tests/test_wur_layout.py` requires every via of the block to lie wholly inside the metal below and the metal above it, which the kit's enclosure rule TV1.c does not test for a via that stands partly off its Metal5.

| Part | Origin (um) | Outline (um) |
|---|---|---|
| wur_pair | 8.05, 0 | 133.9 x 77.3 |
| Cf | 37.9, 1.72 | 74.2 x 74.2 |
| cxd, cxr | 10.55 and 113.25, 1.72 | 26.2 x 65.2 |
| wur_cc (Cc, Cc') | 12.11, 78.3 | 125.78 x 71.7 |
| wur_core | 13.7, 78.3 | 56.87 x 45.465 |
| wur_rref | 72.2, 81.3 | 36.54 x 49.22 |
| wur_rb | 110.7, 85.3 | 20.22 x 31.07 |
| wur_mirror | 13.2, 134.3 | 98.88 x 14.49 |
| cgb, cg, cout | 0.5, 79.6 to 130.6 | 11.2 x 41.2 and smaller |

The table is from the build of the layout issue. `make check-wur` runs the matching check on the block's `wur_pair` cell (`--cell wur_pair`), which finds both centroids and the closed p+ ring.

### Extraction

Every row of `signoff/wur.toml` is judged on the extracted netlist of `build/wur.gds`, and `core_width` and `core_height` on its outline. The netlist that is signed off, `build/wur_extracted.spice`, is signoff's own Magic extraction with `selft=0` added to every npn13G2 instance by `python -m levelwake.blocks.extracted`, and `signoff/wur.toml` names it as `extracted`. Magic writes each npn13G2 with its drawn parameters only, so without that step the kit's default of self-heating would come back, while the schematic netlists every npn13G2 with `selft=0` (a dummy with all four terminals on one net prints the kit's temperature limiting NaN under self-heating). `make build/wur_extracted.spice` runs `signoff extract signoff/wur.toml -D signed_netlist= wur` first, because with `signed_netlist` set signoff extract writes the project's netlist instead of Magic's. Every bench fails a run whose ngspice log holds a NaN, that limiting message, a step too small or an aborted simulation.

Magic's netlist hangs the body of every rhigh and rppd resistor on a net of its own that only capacitors touch, tied down by 1e15 ohm (94 such nets in wur). The transient decks therefore select KLU. `benches/study/wur_klu.py` runs the offset bench at 0 and 60 degC and the -2 mV decoding at fast_hot and fast_cold on the extracted netlist once with KLU and once with the default solver, from the decks of a signoff run, and requires equal errors, trips, offset and probed difference within 0.05 mV, supply current within 0.5 % and ripple within 0.5 mV. On the decks of the clean-clone CI run of bdc32e5 every figure agreed within 0.002 mV, with the same points, and KLU took 0.36 to 0.51 of the default solver's time (`doc/design_review.rst`, KLU on the extracted netlist).

In the same CI run every row that the input network does not touch passed on the extracted netlist: supply current at most 0.540 uA, offset 1.478 mV at 60 degC, no toggle at any corner or sample, idle margin at least 0.520 mV, noise ratio 0.996 to 1.000, start-up at most 576 us, and the 150 um by 150 um outline. `carrier_equivalence`, `signal_margin` and `pattern_errors` miss (`signoff/pending`): bd carries 598 fF besides Cc, the bases and rf, and rf 108 fF besides bd, so the carrier ratio is 0.788 to 0.870 and the input impedance at 2.4 GHz about -77j ohm, and at slow_cold out falls one bit late. `doc/extraction.rst`, which `benches/study/wur_extraction.py` writes, gives each row's worst figure on both netlists and the figures that move.

`benches/wur_offset.sp` starts the block from a 10 us supply ramp, then a servo at br holds v(bd) - v(br) on a sweep from VT ln(8/7) - 3 mV to VT ln(8/7) + 3 mV and back, so every forced value is the probed difference. Its post script prints `rising_mv`, `falling_mv`, `force_error_mv` and `offset_mv`, the rising trip less the nominal VTH(T) from `benches/wur_vth.csv`. `make vth` rewrites that table. The `offset` row holds the schematic to ±2 mV of |mean| + 3 sigma over 40 fixed-seed samples at 0 and 60 degC. Every npn13G2 of the block (the 180 units of `wur_pair`, through `hbt_pair(..., self_heating=False)`, and the vb diode xqb) is netlisted with selft=0, without the model's self-heating, because a thermal node went to NaN in a few of the 80 offset runs at 0 degC, which then stopped on a step too small. The warmest of them, xqb at 40 nA and 0.7 V, dissipates 28 nW, which with the model's thermal resistance of about 11 K/mW heats it by 0.3 mK.

`benches/wur_startup.sp` runs a 10 us supply ramp, a 100 ms ramp and a dip of vdd to 0 V for 10 us, at every corner, each bounded by its stop time and by 200,000 time steps. Its post script `benches/wur_startup.py` (`levelwake/bench/settle.py`) prints the time from the end of each ramp until the block is settled for good (`ramp10_us`, `ramp100m_us`, `dip_us`) and the worst of the three as `settle_us`. Settled means out below a tenth of the supply, v(bd) and v(br) within 0.5 mV of their final values, and the supply current within 50 % of that of a run which the bench makes start by driving 1 uA into the reference node n for 50 us, so a dead reference never reads as settled. Until the block has settled, out can be high, so a receiver must ignore out for the start-up time of the specification table (the `startup` row of `signoff/wur.limits.toml`). A last run holds the reference in its zero-current state and prints `dc_inject_ua`, the current that the start-up path drives into n there. `signoff sim signoff/wur.toml startup --schematic` at the start-up issue gave a worst `settle_us` of 555 us at slow_cold (at most 1000 us) and `dc_inject_ua` of 0.96 uA at slow_cold to 4.5 uA at fast_cold. The planted fault `startup_removed` disconnects the injector in the schematic and in the core cell's layout, and is not caught, because the reference of this block also starts from its own loop gain in the kit's models (`wur:faults:startup_removed` in `signoff/pending`). On the extracted netlist the injector drives 0.36 uA into n at slow_cold, against 0.96 uA on the schematic; the cause of the difference was not traced.

The noise bench (`benches/wur_noise.py`, a signoff command that runs `benches/wur_noise.sp` and `benches/wur_noise_tran.sp`) takes the operating point with no RF, where cd sits near vdd and the first stage's gain from v(bd) - v(br) to cd is about 6. `.noise` gives the noise at cd from every device, and `.ac` with a test current at br gives that gain and the transfer from a current at br to v(bd) - v(br). The noise referred to the input is integrated from 312.5 Hz (the inverse of 32 bit times) up to the first stage's 3 dB bandwidth, and a white noise current at br (a trrandom source, Gaussian with a new sample every 2 us, because a trnoise source draws differently in every run and trrandom follows the run's seed) is sized to give the same rms through that transfer. A transient with only that source then reads the rms of v(bd) - v(br) over the same band from its spectrum, and `noise.ratio` is that rms over the `.noise` one. `levelwake/bench/noise.py` holds the arithmetic. At the typical corner the density at 1 kHz is 238 nV/rtHz, of which the collector shot noise of the pair is 75 nV/rtHz against 73 nV/rtHz by hand (`tests/test_noise.py`); the mirror in triode, the cascodes and the bias make up the rest.

The idle bench (`benches/wur_idle.py` with `benches/wur_idle.sp`) sizes the same noise current from its own corner and sample, starts the block from the 10 us ramp, allows 1 ms for start-up and then runs 32 bit times with the RF source at 0 V. `levelwake/bench/idle.py` prints `idd_ua`, the mean supply current over the 32 bit times, and `toggles`, which counts every crossing of out through half the supply and adds one when out is high at any point and one when the supply current is under 50 nA, which only a dead reference draws. `margin_mv` is the falling trip less 2 mV and six times the rms input noise. The bench finds the falling trip by running `benches/wur_offset.sp` and its post script on the netlist and at the corner that it was given (the `trip` folder of its run), so on the extracted netlist the margin rests on that netlist's own trip. At a mismatch sample the trip run is left out and the bench prints that the margin was not measured, because the `idle_margin` row judges only the nominal runs.

| Corner | Input noise (uV rms) | Idle current (uA) | Toggles | Idle margin (mV) |
|---|---|---|---|---|
| typical | 66.35 | 0.241 | 0 | 1.054 |
| slow_cold | 61.16 | 0.150 | 0 | 0.743 |
| slow_hot | 67.39 | 0.222 | 0 | 1.335 |
| fast_hot | 71.89 | 0.442 | 0 | 1.283 |
| fast_cold | 65.59 | 0.291 | 0 | 0.765 |

The table is from `signoff sim signoff/wur.toml idle --schematic` at the noise issue, which also ran 16 mismatch samples at typical, slow_hot and fast_hot without a toggle. `noise.ratio` was 1.002 at typical and 1.005 at slow_hot in `signoff sim signoff/wur.toml noise --schematic` with the trrandom source.

## Sizing

`python -m levelwake.sizing wur` (`make sizing`) sweeps sg13_lv_nmos and sg13_lv_pmos, 2 um wide and 1 um to 8 um long, from below threshold to the supply, and one npn13G2 unit from 0.2 V to 0.7 V of VBE, in ngspice at every corner of `signoff/wur.limits.toml` and at the typical corner at 0 and 60 degC. Each sweep runs in its own folder with one ngspice thread, and the tables of gm/ID and of VBE, gm and base current at 0.2 nA to 2 nA a unit go to `build/sizing/tables/`, from which the prediction reads them back. The mismatch parameters come from the kit's model files at run time: the threshold, current-factor, width and length deviations of each MOS, the 10 % area deviation that the kit draws for every npn13G2 instance, the sheet, width and length deviations of the resistors and the area deviation of cap_cmim.

The script refers every contributor of the detector's offset to v(bd) - v(br), at 0, 27 and 60 degC: the HBT pair (VT 0.1 sqrt(2/N) for N units a side), the threshold and current factor of the 7:8 PMOS mirror, the base resistors times the base current, and the gain stage over the first stage's gain. It picks the number of HBT units and the mirror's unit for the budget and writes `doc/sizing.rst` with `--rst`. `python -m levelwake.sizing wur --rst doc/sizing.rst`, run at the schematic issue, picks 80 units a side and a 7:8 mirror of W 8 um by L 4 um units, and predicts |mean| + 3 sigma + 0.4 mV in hand of 1.772, 1.873 and 1.998 mV at 0, 27 and 60 degC against the 2 mV limit.

`make mc N=500` runs `benches/pair_offset.sp` on the extracted `hbt_abba2` (8 units a side, 0.4 nA a unit) with 500 mismatch samples through `signoff sim`, and compares the sigma of its delta VBE with the prediction. The run on this version gave 1.394 mV with a standard error of 0.044 mV against a prediction of 1.293 mV, which agrees within three standard errors. The row `pair_offset` in `signoff/prim.toml` runs the same bench with 40 fixed-seed samples in every sign-off.

The same command then runs the offset bench of wur with N samples at 0 °C and 60 °C (seed 500, on the schematic) and holds the mean and sigma of `offset_mv` to the sizing report's prediction, within three standard errors of the sample count. Every run must finish, and a stopped run fails the comparison. With N=500 at the offset issue, 500 of 500 runs finished at each temperature, and the sigma was 0.414 mV and 0.497 mV against the prediction's 0.407 mV and 0.483 mV, a worst |mean| + 3 sigma of 1.512 mV (`doc/sizing_mc.rst`).

## Matching check

The matching check reads a built GDS back with klayout.db and proves from the drawn geometry alone that the array is what it claims to be. It never reads the generator's record of which unit is which, so a fault in the generator cannot hide. Every npn13G2 unit is found as a TRANS region with its emitter windows, every MOS unit as a piece of gate poly over diffusion, every capacitor unit as a MIM plate (top plate on TopMetal1, bottom plate on Metal5) and every resistor unit as a poly resistor body. Its emitter (the Metal1 over a window), collector (a contact on Activ inside TRANS) and base (a contact off Activ inside TRANS) are traced through Metal1 to TopMetal1 and their vias to the port labels of the top cell. An npn13G2 unit whose terminals reach `cX`, `bX` and `eX` belongs to group X, and one with every terminal on `sub` is a dummy. A MOS unit whose gate reaches `g` and whose two diffusions reach `s` and `dN` belongs to branch N (reported as A, B, C for `d0`, `d1`, `d2`), and one with every terminal on `s` is a dummy. A MIM unit with its plates on `x1` and `x2` belongs to group X. Resistor units joined through unlabelled nets form one chain, which belongs to group X when its ends reach `x1` and `x2`. In a capacitor array the first and last rows must be dummies as well.

The check then requires the following.

| Item | Requirement |
|---|---|
| `centroid` | The centroids of the groups coincide within one grid step (5 nm) in x and in y. |
| `dummy` | Every row has exactly the requested number of tied dummies at each end, and none inside. |
| `ring` | A closed loop of diffusion surrounds every unit, p+ (inside pSD) for a ptap ring and n+ inside the n well for an ntap ring. Its contacts, each grown by the kit's contact space (0.18 um), still form a closed loop, so no gap between contacts exceeds 0.36 um. Its Metal1 runs all round, and it is on `sub` (HBT arrays) or `b` (mirrors). |
| `device` | Every unit belongs to a group or is a dummy. |

```
python -m levelwake.check build/prim/hbt_abba.gds --dummies 1 --guard ptap
```

The check prints the ports, the groups with their counts and centroids, each row's dummies and the ring as it goes. Its last line is `PASS` or `FAIL:` with the items that missed, and each miss is a line that begins with `MISS` and names its item. The exit status is 0 on a pass and 1 on any miss or on input it cannot read (a missing, empty or non-GDS file, a layout with no port label or no `sub` label, a label on no metal). Without `--dummies` and `--guard` it takes both from the demo call of the same name in `levelwake/demos.py`. `make check` runs it on every demo cell, and `make` and `make test` run it before the sign-off.

Two planted faults in `signoff/prim.toml` must make it fail. `abba_swapped` is a patch (`tests/faults/abba_swapped.patch`) that swaps the first A and B units of the first row in the layout after the pattern passed its own centroid test, so the SPICE netlist and LVS are unchanged, and the check must report `MISS centroid`. `guard_deleted` is a build step (`tests/faults/guard_deleted.py`) that deletes the guard ring's diffusion from the built `hbt_abba.gds`, and the check must report `MISS ring`. `signoff run` plants each fault in a copy of the project and passes the `faults` check only when both are caught.

## Demo cells

`signoff/prim.toml` lists eight demo cells, and `levelwake/demos.py` gives the call that builds each of them.

| Cell | Call | Units | Dummies | Area (um2) | LVS |
|---|---|---|---|---|---|
| `hbt_abba` | `hbt_pair("npn13G2", pattern="ABBA", dummies=1, guard="ptap", nx=1)` | 4 | 2 | 472.88 | 6 devices, 7 ports |
| `hbt_abba2` | `hbt_pair("npn13G2", pattern="ABBAABBA/BAABBAAB", dummies=1)` | 16 | 4 | 1327.7 | 20 devices, 7 ports |
| `mirror_p112` | `mirror("sg13_lv_pmos", "1u", "4u", ratio="1:1:2", centroid=True, guard="ntap")` | 8 | 4 | 522.3 | 12 devices, 6 ports |
| `mirror_n114` | `mirror("sg13_lv_nmos", "1u", "4u", ratio="1:1:4", centroid=True, guard="ptap")` | 12 | 4 | 639.86 | 16 devices, 6 ports |
| `cap_44` | `cap_array(model="cap_cmim", units=[4, 4], centroid=True, unit="5u")` | 8 | 12 | 1029.4 | 20 devices, 5 ports |
| `res_abba8` | `res_array(model="rppd", units=8, pattern="ABBAABBA", dummies=2, w="1u", l="10u")` | 8 | 4 | 679.21 | 12 devices, 5 ports |
| `cap_cc` | `cap_array(model="cap_cmim", units=[16, 16], centroid=True, unit="12.9u")` | 32 | 24 | 9671.4 | 56 devices, 5 ports |
| `cap_pair` | `cap_array(model="cap_cmim", units=[16, 16], centroid=True, unit="12.9u", guard=None)` | 32 | 24 | 9018.4 | 56 devices, 5 ports |

The areas and device counts are those that `signoff run signoff/prim.toml` reported on this version (`CELL.area_um2`). That run ended in SIGNOFF PASS, with every cell clean in DRC, matched in LVS and extracted, and the mirror, resistor and capacitor benches met at every corner. `hbt_abba`, `mirror_p112`, `cap_44` and `res_abba8` are the client's calls exactly as written, and `cap_cc` holds two 4 pF capacitors, the size of the detector's coupling capacitors. `cap_pair` is the same pair without a ring, as the detector will place it over its HBT array. The cap_array rows are from the run at the dense-array issue, which also ended in SIGNOFF PASS.

## Kit facts

- The kit fixes the npn13G2 emitter at 0.07 um by 0.9 um in both its model and its LVS. A shorter drawn emitter is seen by neither, so `hbt_pair` always draws 0.07 um by 0.9 um, and the emitter length of a group is its number of units times 0.9 um.
- Two npn13G2 PCells need a pitch of 7.1 um (rule pSD.b), which sets the column pitch of `hbt_pair`.
- The detector will run its units at about 0.4 nA each, where VBE is 0.37 V to 0.5 V. The kit states its npn13G2 model for VBE from 0.65 V to 0.96 V, so at that bias the mismatch, the current gain and the rectification are extrapolated.

## Repository layout

| Folder | Contents | State |
|---|---|---|
| `levelwake/prim` | primitives and their shared placement, routing and ring code | all four |
| `levelwake/kit` | kit facts read from `PDK_ROOT` at run time, and the PCell runner | in use |
| `levelwake/check` | the matching check | npn13G2, MOS, MIM and resistor arrays |
| `levelwake/sizing` | gm/ID tables and the Pelgrom offset prediction | in use |
| `levelwake/blocks` | the primitives of `wur` at their sizes and the assembly of its netlist | netlist only |
| `schematics` | xschem schematics and symbols | `wur.sch` and its symbols |
| `benches` | ngspice testbenches and their post scripts | the primitive benches, the offset, start-up, noise and idle benches of wur, and the study decks and scripts in `benches/study` |
| `signoff` | `prim.toml`, `wur.toml`, the copied limits files and the pending list | in use |
| `views` | LEF, Verilog-A model and symbol as handed over | empty |
| `doc` | design review table and sizing report, and later the datasheet | `design_review.rst`, `sizing.rst` |
| `tests` | unit tests run by pytest | tests of `hbt_pair` and of the kit module |
| `tests/cases` | test cases written in this project | the expected device list of `wur` |
| `tests/fixtures` | test inputs taken from elsewhere | empty |
| `tests/faults` | planted test bugs | `abba_swapped` and `guard_deleted` |

Each folder marked empty holds only a README.md that says what goes there.

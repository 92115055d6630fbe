# benches

Every testbench of wur is a plain ngspice deck in this folder, with a title line, and prints its figures as `name = value`. A post script that a bench needs is kept next to it. signoff runs the benches on the extracted netlist and judges their figures against `signoff/wur.limits.toml`. No bench is written yet.

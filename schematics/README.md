# schematics

The xschem schematics and symbols of the detector block wur go here, covering the bias with its start-up circuit, the two detectors and the comparator. The build netlists them for the testbenches and for LVS. No schematic is drawn yet.

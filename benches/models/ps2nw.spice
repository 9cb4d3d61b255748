* n-well to substrate junction
* The combined SKY130 library has no ps2nw diode, so the configuration includes the kit's
* ngspice model card after this file, and this wrapper gives it the subcircuit form that
* signoff expects of a kit device. The junction multipliers come from the ngspice corner
* files, which the combined library does not load, so they are held at 1 here, against
* 0.85 (ff) to 1.12 (ss) in the kit.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1

.subckt sky130_fd_pr__model__parasitic__diode_ps2nw a c area=1 perim=1
D1 a c sky130_fd_pr__model__parasitic__diode_ps2nw area={area} pj={perim}
.ends sky130_fd_pr__model__parasitic__diode_ps2nw

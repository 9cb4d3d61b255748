* codelock_dco_behav: behavioural ring for the settling run, fitted by benches/behav/fit.sh

* The frequency follows the well's forward bias (vdd - vwell) through a five-point table
* for the operating band (x1..x5 in V, f1..f5 in MHz, linear outside the ends) and scales
* by band_ratio for each band step away from oper_band. steep_rise and steep_fall set the
* edge shape. Every phase leaves through rout, so the loaded edge depends on the load.
* lag1..lag7 place each phase behind p0 in cycles. The fit sets them from the ring with
* the IP's loads, where p0 and p4 may carry more than the others.
.subckt codelock_dco_behav vdd vss vwell en band0 band1 band2 band3 band4 band5 band6
+ p0 p1 p2 p3 p4 p5 p6 p7
+ params: oper_band=37 band_ratio=0.989447
+ x1=0.02702 x2=0.10156 x3=0.17611 x4=0.25066 x5=0.32404
+ f1=626.988 f2=632.948 f3=639.280 f4=646.003 f5=653.014
+ steep_rise=1.477 steep_fall=2.799 rout=1k cwell=586.6f idd=2.451m well_area=1200 well_perim=140
+ lag1=0.125 lag2=0.25 lag3=0.375 lag4=0.5 lag5=0.625 lag6=0.75 lag7=0.875

* control inputs as logic, threshold vdd/2
Ben en_on vss V = 0.5 + 0.5 * tanh((v(en, vss) - 0.5 * v(vdd, vss)) / 0.03)
Bcode code vss V = 0.5 * (1 + tanh((v(band0, vss) - 0.5 * v(vdd, vss)) / 0.03))
+ + 1 * (1 + tanh((v(band1, vss) - 0.5 * v(vdd, vss)) / 0.03))
+ + 2 * (1 + tanh((v(band2, vss) - 0.5 * v(vdd, vss)) / 0.03))
+ + 4 * (1 + tanh((v(band3, vss) - 0.5 * v(vdd, vss)) / 0.03))
+ + 8 * (1 + tanh((v(band4, vss) - 0.5 * v(vdd, vss)) / 0.03))
+ + 16 * (1 + tanh((v(band5, vss) - 0.5 * v(vdd, vss)) / 0.03))
+ + 32 * (1 + tanh((v(band6, vss) - 0.5 * v(vdd, vss)) / 0.03))

* frequency in MHz
Bbias bias vss V = v(vdd, vwell)
Bfreq freq vss V = exp(ln(band_ratio) * (v(code, vss) - oper_band)) * (
+   v(bias, vss) < x2 ? f1 + (f2 - f1) * (v(bias, vss) - x1) / (x2 - x1)
+ : v(bias, vss) < x3 ? f2 + (f3 - f2) * (v(bias, vss) - x2) / (x3 - x2)
+ : v(bias, vss) < x4 ? f3 + (f4 - f3) * (v(bias, vss) - x3) / (x4 - x3)
+ : f4 + (f5 - f4) * (v(bias, vss) - x4) / (x5 - x4))

* phase in cycles
* The capacitor integrates the frequency, so a frequency step moves the edges exactly as
* in the ring. At the operating point the source holds the phase at 0 instead, because
* the capacitor alone leaves the node floating. With en low the phase runs on at a rate
* that falls to zero at the next whole cycle, which parks p0..p3 low and p4..p7 high.
* The node gains a volt a cycle without bound. Only its sine is used, and its own equation
* is linear, so the size costs no accuracy in double precision.
Bphase vss phase I = time > 0 ? 1e-6 * v(freq, vss) * (v(en_on, vss) + (1 - v(en_on, vss))
+ * min(1, 20 * (1 - cos(6.283185307 * v(phase, vss))))) : -1e-3 * v(phase, vss)
Cphase phase vss 1p

* edge shape
* Each phase is tanh(steep * sin) normalised to its peak, so a small steepness gives a sine
* and a large one square edges. The rising and falling halves have their own steepness
* (the ring's edges are not symmetric) and meet at the peaks, where both are at the rail.
* With en low the edges are made square so the parked levels sit at the rails.
Brise steep_r vss V = steep_rise + 12 * (1 - v(en_on, vss))
Bfall steep_f vss V = steep_fall + 12 * (1 - v(en_on, vss))

Bp0 d0 vss V = v(vdd, vss) * (0.5 + 0.5 * (cos(6.283185307 * (v(phase, vss) - 0.0625)) > 0
+ ? tanh(v(steep_r, vss) * sin(6.283185307 * (v(phase, vss) - 0.0625))) / tanh(v(steep_r, vss))
+ : tanh(v(steep_f, vss) * sin(6.283185307 * (v(phase, vss) - 0.0625))) / tanh(v(steep_f, vss))))
Bp1 d1 vss V = v(vdd, vss) * (0.5 + 0.5 * (cos(6.283185307 * (v(phase, vss) - 0.0625 - lag1)) > 0
+ ? tanh(v(steep_r, vss) * sin(6.283185307 * (v(phase, vss) - 0.0625 - lag1))) / tanh(v(steep_r, vss))
+ : tanh(v(steep_f, vss) * sin(6.283185307 * (v(phase, vss) - 0.0625 - lag1))) / tanh(v(steep_f, vss))))
Bp2 d2 vss V = v(vdd, vss) * (0.5 + 0.5 * (cos(6.283185307 * (v(phase, vss) - 0.0625 - lag2)) > 0
+ ? tanh(v(steep_r, vss) * sin(6.283185307 * (v(phase, vss) - 0.0625 - lag2))) / tanh(v(steep_r, vss))
+ : tanh(v(steep_f, vss) * sin(6.283185307 * (v(phase, vss) - 0.0625 - lag2))) / tanh(v(steep_f, vss))))
Bp3 d3 vss V = v(vdd, vss) * (0.5 + 0.5 * (cos(6.283185307 * (v(phase, vss) - 0.0625 - lag3)) > 0
+ ? tanh(v(steep_r, vss) * sin(6.283185307 * (v(phase, vss) - 0.0625 - lag3))) / tanh(v(steep_r, vss))
+ : tanh(v(steep_f, vss) * sin(6.283185307 * (v(phase, vss) - 0.0625 - lag3))) / tanh(v(steep_f, vss))))
Bp4 d4 vss V = v(vdd, vss) * (0.5 + 0.5 * (cos(6.283185307 * (v(phase, vss) - 0.0625 - lag4)) > 0
+ ? tanh(v(steep_r, vss) * sin(6.283185307 * (v(phase, vss) - 0.0625 - lag4))) / tanh(v(steep_r, vss))
+ : tanh(v(steep_f, vss) * sin(6.283185307 * (v(phase, vss) - 0.0625 - lag4))) / tanh(v(steep_f, vss))))
Bp5 d5 vss V = v(vdd, vss) * (0.5 + 0.5 * (cos(6.283185307 * (v(phase, vss) - 0.0625 - lag5)) > 0
+ ? tanh(v(steep_r, vss) * sin(6.283185307 * (v(phase, vss) - 0.0625 - lag5))) / tanh(v(steep_r, vss))
+ : tanh(v(steep_f, vss) * sin(6.283185307 * (v(phase, vss) - 0.0625 - lag5))) / tanh(v(steep_f, vss))))
Bp6 d6 vss V = v(vdd, vss) * (0.5 + 0.5 * (cos(6.283185307 * (v(phase, vss) - 0.0625 - lag6)) > 0
+ ? tanh(v(steep_r, vss) * sin(6.283185307 * (v(phase, vss) - 0.0625 - lag6))) / tanh(v(steep_r, vss))
+ : tanh(v(steep_f, vss) * sin(6.283185307 * (v(phase, vss) - 0.0625 - lag6))) / tanh(v(steep_f, vss))))
Bp7 d7 vss V = v(vdd, vss) * (0.5 + 0.5 * (cos(6.283185307 * (v(phase, vss) - 0.0625 - lag7)) > 0
+ ? tanh(v(steep_r, vss) * sin(6.283185307 * (v(phase, vss) - 0.0625 - lag7))) / tanh(v(steep_r, vss))
+ : tanh(v(steep_f, vss) * sin(6.283185307 * (v(phase, vss) - 0.0625 - lag7))) / tanh(v(steep_f, vss))))
R0 d0 p0 {rout}
R1 d1 p1 {rout}
R2 d2 p2 {rout}
R3 d3 p3 {rout}
R4 d4 p4 {rout}
R5 d5 p5 {rout}
R6 d6 p6 {rout}
R7 d7 p7 {rout}

* well and supply loads
* The ring's mean supply current is drawn as a constant. The well is the ring's ps2nw junction
* to the substrate (area in um2, perimeter in um) and cwell the rest of its capacitance, the
* PMOS bodies and wire.
XDW vss vwell sky130_fd_pr__model__parasitic__diode_ps2nw area={well_area} perim={well_perim}
Cwell vwell vss {cwell}
Iring vdd vss {idd}
.ends codelock_dco_behav

xor2_check: sg13g2_xor2_1 delay and energy of every transition, second bench
* ----------------------------------------------------------------------
* xor2_check.sp  XOR2 bench against the sizing probe, kit cell
* ----------------------------------------------------------------------

* models and corner, written by run.sh
.include corner.inc

.include sg13g2_stdcell.spice

* integration as in the sizing probe, but with a 1 ps step
* The meas integrals below sum the current at the saved time points only, and
* at the probe's 10 ps step they miss part of each driver's current spike.
.option method=gear

* device under test, ports X A B VDD VSS
X1   x   a   b   vcell  0  sg13g2_xor2_1
C1   x   0   10f

* supplies
Vcell   vcell   0  {vdd}
Vdrive  vdrive  0  {vdd}

* input drivers
* Each pin is driven by the kit's sg13g2_inv_1 from a 50 ps ramp, so the
* sources below carry the complement of A and B. One loop of 12 vectors
* (A B, 4 ns each) makes each of the 12 transitions of a two-input cell once:
* 00 01 11 10 00 11 00 10 01 10 11 01, then back to 00.
* It repeats from 0 to 48 ns (r=0), so each loop is entered from 01.
XDA  a  a_in  vdrive  0  sg13g2_inv_1
XDB  b  b_in  vdrive  0  sg13g2_inv_1
Va   a_in  0  pwl( 0 {vdd}  8n {vdd}  8.05n 0  16n 0  16.05n {vdd}  20n {vdd}  20.05n 0
+                  24n 0  24.05n {vdd}  28n {vdd}  28.05n 0  32n 0  32.05n {vdd}
+                  36n {vdd}  36.05n 0  44n 0  44.05n {vdd}  48n {vdd} ) r=0
Vb   b_in  0  pwl( 0 0  0.05n {vdd}  4n {vdd}  4.05n 0  12n 0  12.05n {vdd}  20n {vdd}  20.05n 0
+                  24n 0  24.05n {vdd}  32n {vdd}  32.05n 0  36n 0  36.05n {vdd}
+                  40n {vdd}  40.05n 0  48n 0 ) r=0

.control
tran 1p 192n 0 1p
meas tran vdd_v find v(vcell) at=1n
let half = vdd_v / 2
let low  = 0.2 * vdd_v
let high = 0.8 * vdd_v

* delays in the second loop, pin 50% to X 50%, each from its vector's start
meas tran d_01_00 trig v(b) val=$&half fall=1 td=48n targ v(x) val=$&half fall=1 td=48n
meas tran d_00_01 trig v(b) val=$&half rise=1 td=52n targ v(x) val=$&half rise=1 td=52n
meas tran d_01_11 trig v(a) val=$&half rise=1 td=56n targ v(x) val=$&half fall=1 td=56n
meas tran d_11_10 trig v(b) val=$&half fall=1 td=60n targ v(x) val=$&half rise=1 td=60n
meas tran d_10_00 trig v(a) val=$&half fall=1 td=64n targ v(x) val=$&half fall=1 td=64n
meas tran d_00_10 trig v(a) val=$&half rise=1 td=76n targ v(x) val=$&half rise=1 td=76n
meas tran d_10_11 trig v(b) val=$&half rise=1 td=88n targ v(x) val=$&half fall=1 td=88n
meas tran d_11_01 trig v(a) val=$&half fall=1 td=92n targ v(x) val=$&half rise=1 td=92n

* pin slews, 20% to 80%, for the kit's Liberty tables
meas tran slew_a_rise trig v(a) val=$&low rise=1 td=56n targ v(a) val=$&high rise=1 td=56n
meas tran slew_a_fall trig v(a) val=$&high fall=1 td=64n targ v(a) val=$&low fall=1 td=64n
meas tran slew_b_rise trig v(b) val=$&low rise=1 td=52n targ v(b) val=$&high rise=1 td=52n
meas tran slew_b_fall trig v(b) val=$&high fall=1 td=48n targ v(b) val=$&low fall=1 td=48n

* energy of one loop, loops 2 to 4, by the simulator's own integral
meas tran q_cell  integ i(vcell)  from=48n to=192n
meas tran q_drive integ i(vdrive) from=48n to=192n

let ps = 1e12
let d_01_00_ps = d_01_00 * ps
let d_00_01_ps = d_00_01 * ps
let d_01_11_ps = d_01_11 * ps
let d_11_10_ps = d_11_10 * ps
let d_10_00_ps = d_10_00 * ps
let d_00_10_ps = d_00_10 * ps
let d_10_11_ps = d_10_11 * ps
let d_11_01_ps = d_11_01 * ps
let slew_a_rise_ps = slew_a_rise * ps
let slew_a_fall_ps = slew_a_fall * ps
let slew_b_rise_ps = slew_b_rise * ps
let slew_b_fall_ps = slew_b_fall * ps
let energy_cell_fj  = -q_cell  * vdd_v / 3 * 1e15
let energy_drive_fj = -q_drive * vdd_v / 3 * 1e15
let energy_fj = energy_cell_fj + energy_drive_fj
echo "x_fall_01_00_ps = $&d_01_00_ps"
echo "x_rise_00_01_ps = $&d_00_01_ps"
echo "x_fall_01_11_ps = $&d_01_11_ps"
echo "x_rise_11_10_ps = $&d_11_10_ps"
echo "x_fall_10_00_ps = $&d_10_00_ps"
echo "x_rise_00_10_ps = $&d_00_10_ps"
echo "x_fall_10_11_ps = $&d_10_11_ps"
echo "x_rise_11_01_ps = $&d_11_01_ps"
echo "slew_a_rise_ps = $&slew_a_rise_ps"
echo "slew_a_fall_ps = $&slew_a_fall_ps"
echo "slew_b_rise_ps = $&slew_b_rise_ps"
echo "slew_b_fall_ps = $&slew_b_fall_ps"
echo "loop_energy_cell_fj = $&energy_cell_fj"
echo "loop_energy_drive_fj = $&energy_drive_fj"
echo "loop_energy_fj = $&energy_fj"
.endc

.end

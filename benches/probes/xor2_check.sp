xor2_check: XOR2 delay and energy of every transition, second bench
* ----------------------------------------------------------------------
* xor2_check.sp  XOR2 benches against the sizing probe
* ----------------------------------------------------------------------

* models and corner, written by run.sh
.include corner.inc

.include sg13g2_stdcell.spice
.include oxa_xor2_1.spice

* integration as in the sizing probe, but with a 1 ps step
* The meas integrals below sum the current at the saved time points only, and
* at the probe's 10 ps step they miss part of each driver's current spike.
.option method=gear

* devices under test, the kit's cell (ports X A B VDD VSS) and the probe's
* schematic (ports A B X VDD VSS), each with its own supplies and drivers
Xkit   kit_x  kit_a  kit_b  kit_vcell  0  sg13g2_xor2_1
Ckit   kit_x  0  10f
Xoxa   oxa_a  oxa_b  oxa_x  oxa_vcell  0  oxa_xor2_1
Coxa   oxa_x  0  10f

* supplies
Vkit_cell   kit_vcell   0  {vdd}
Vkit_drive  kit_vdrive  0  {vdd}
Voxa_cell   oxa_vcell   0  {vdd}
Voxa_drive  oxa_vdrive  0  {vdd}

* input drivers
* Each pin is driven by the kit's sg13g2_inv_1 from a 50 ps ramp, so the
* sources below carry the complement of A and B. One loop of 12 vectors
* (A B, 4 ns each) makes each of the 12 transitions of a two-input cell once:
* 00 01 11 10 00 11 00 10 01 10 11 01, then back to 00.
* It repeats from 0 to 48 ns (r=0), so each loop is entered from 01.
XDkit_a  kit_a  a_in  kit_vdrive  0  sg13g2_inv_1
XDkit_b  kit_b  b_in  kit_vdrive  0  sg13g2_inv_1
XDoxa_a  oxa_a  a_in  oxa_vdrive  0  sg13g2_inv_1
XDoxa_b  oxa_b  b_in  oxa_vdrive  0  sg13g2_inv_1
Va   a_in  0  pwl( 0 {vdd}  8n {vdd}  8.05n 0  16n 0  16.05n {vdd}  20n {vdd}  20.05n 0
+                  24n 0  24.05n {vdd}  28n {vdd}  28.05n 0  32n 0  32.05n {vdd}
+                  36n {vdd}  36.05n 0  44n 0  44.05n {vdd}  48n {vdd} ) r=0
Vb   b_in  0  pwl( 0 0  0.05n {vdd}  4n {vdd}  4.05n 0  12n 0  12.05n {vdd}  20n {vdd}  20.05n 0
+                  24n 0  24.05n {vdd}  32n {vdd}  32.05n 0  36n 0  36.05n {vdd}
+                  40n {vdd}  40.05n 0  48n 0 ) r=0

.control
tran 1p 192n 0 1p
meas tran vdd_v find v(kit_vcell) at=1n
let half = vdd_v / 2
let low  = 0.2 * vdd_v
let high = 0.8 * vdd_v
let ps   = 1e12
let fj   = -vdd_v / 3 * 1e15

* kit: delays in the second loop, pin 50% to X 50%, each from its vector's start
meas tran kit_d_01_00 trig v(kit_b) val=$&half fall=1 td=48n targ v(kit_x) val=$&half fall=1 td=48n
meas tran kit_d_00_01 trig v(kit_b) val=$&half rise=1 td=52n targ v(kit_x) val=$&half rise=1 td=52n
meas tran kit_d_01_11 trig v(kit_a) val=$&half rise=1 td=56n targ v(kit_x) val=$&half fall=1 td=56n
meas tran kit_d_11_10 trig v(kit_b) val=$&half fall=1 td=60n targ v(kit_x) val=$&half rise=1 td=60n
meas tran kit_d_10_00 trig v(kit_a) val=$&half fall=1 td=64n targ v(kit_x) val=$&half fall=1 td=64n
meas tran kit_d_00_10 trig v(kit_a) val=$&half rise=1 td=76n targ v(kit_x) val=$&half rise=1 td=76n
meas tran kit_d_10_11 trig v(kit_b) val=$&half rise=1 td=88n targ v(kit_x) val=$&half fall=1 td=88n
meas tran kit_d_11_01 trig v(kit_a) val=$&half fall=1 td=92n targ v(kit_x) val=$&half rise=1 td=92n

* kit: pin slews, 20% to 80%
meas tran kit_slew_a_rise trig v(kit_a) val=$&low rise=1 td=56n targ v(kit_a) val=$&high rise=1 td=56n
meas tran kit_slew_a_fall trig v(kit_a) val=$&high fall=1 td=64n targ v(kit_a) val=$&low fall=1 td=64n
meas tran kit_slew_b_rise trig v(kit_b) val=$&low rise=1 td=52n targ v(kit_b) val=$&high rise=1 td=52n
meas tran kit_slew_b_fall trig v(kit_b) val=$&high fall=1 td=48n targ v(kit_b) val=$&low fall=1 td=48n

* kit: energy of one loop, loops 2 to 4, by the simulator's own integral
meas tran kit_q_cell  integ i(vkit_cell)  from=48n to=192n
meas tran kit_q_drive integ i(vkit_drive) from=48n to=192n

* oxa: delays in the second loop, pin 50% to X 50%, each from its vector's start
meas tran oxa_d_01_00 trig v(oxa_b) val=$&half fall=1 td=48n targ v(oxa_x) val=$&half fall=1 td=48n
meas tran oxa_d_00_01 trig v(oxa_b) val=$&half rise=1 td=52n targ v(oxa_x) val=$&half rise=1 td=52n
meas tran oxa_d_01_11 trig v(oxa_a) val=$&half rise=1 td=56n targ v(oxa_x) val=$&half fall=1 td=56n
meas tran oxa_d_11_10 trig v(oxa_b) val=$&half fall=1 td=60n targ v(oxa_x) val=$&half rise=1 td=60n
meas tran oxa_d_10_00 trig v(oxa_a) val=$&half fall=1 td=64n targ v(oxa_x) val=$&half fall=1 td=64n
meas tran oxa_d_00_10 trig v(oxa_a) val=$&half rise=1 td=76n targ v(oxa_x) val=$&half rise=1 td=76n
meas tran oxa_d_10_11 trig v(oxa_b) val=$&half rise=1 td=88n targ v(oxa_x) val=$&half fall=1 td=88n
meas tran oxa_d_11_01 trig v(oxa_a) val=$&half fall=1 td=92n targ v(oxa_x) val=$&half rise=1 td=92n

* oxa: pin slews, 20% to 80%
meas tran oxa_slew_a_rise trig v(oxa_a) val=$&low rise=1 td=56n targ v(oxa_a) val=$&high rise=1 td=56n
meas tran oxa_slew_a_fall trig v(oxa_a) val=$&high fall=1 td=64n targ v(oxa_a) val=$&low fall=1 td=64n
meas tran oxa_slew_b_rise trig v(oxa_b) val=$&low rise=1 td=52n targ v(oxa_b) val=$&high rise=1 td=52n
meas tran oxa_slew_b_fall trig v(oxa_b) val=$&high fall=1 td=48n targ v(oxa_b) val=$&low fall=1 td=48n

* oxa: energy of one loop, loops 2 to 4, by the simulator's own integral
meas tran oxa_q_cell  integ i(voxa_cell)  from=48n to=192n
meas tran oxa_q_drive integ i(voxa_drive) from=48n to=192n

* results
let kit_x_fall_01_00_ps = kit_d_01_00 * ps
echo "kit_x_fall_01_00_ps = $&kit_x_fall_01_00_ps"
let kit_x_rise_00_01_ps = kit_d_00_01 * ps
echo "kit_x_rise_00_01_ps = $&kit_x_rise_00_01_ps"
let kit_x_fall_01_11_ps = kit_d_01_11 * ps
echo "kit_x_fall_01_11_ps = $&kit_x_fall_01_11_ps"
let kit_x_rise_11_10_ps = kit_d_11_10 * ps
echo "kit_x_rise_11_10_ps = $&kit_x_rise_11_10_ps"
let kit_x_fall_10_00_ps = kit_d_10_00 * ps
echo "kit_x_fall_10_00_ps = $&kit_x_fall_10_00_ps"
let kit_x_rise_00_10_ps = kit_d_00_10 * ps
echo "kit_x_rise_00_10_ps = $&kit_x_rise_00_10_ps"
let kit_x_fall_10_11_ps = kit_d_10_11 * ps
echo "kit_x_fall_10_11_ps = $&kit_x_fall_10_11_ps"
let kit_x_rise_11_01_ps = kit_d_11_01 * ps
echo "kit_x_rise_11_01_ps = $&kit_x_rise_11_01_ps"
let kit_slew_a_rise_ps = kit_slew_a_rise * ps
echo "kit_slew_a_rise_ps = $&kit_slew_a_rise_ps"
let kit_slew_a_fall_ps = kit_slew_a_fall * ps
echo "kit_slew_a_fall_ps = $&kit_slew_a_fall_ps"
let kit_slew_b_rise_ps = kit_slew_b_rise * ps
echo "kit_slew_b_rise_ps = $&kit_slew_b_rise_ps"
let kit_slew_b_fall_ps = kit_slew_b_fall * ps
echo "kit_slew_b_fall_ps = $&kit_slew_b_fall_ps"
let kit_loop_energy_cell_fj  = kit_q_cell * fj
let kit_loop_energy_drive_fj = kit_q_drive * fj
let kit_loop_energy_fj = kit_loop_energy_cell_fj + kit_loop_energy_drive_fj
echo "kit_loop_energy_cell_fj = $&kit_loop_energy_cell_fj"
echo "kit_loop_energy_drive_fj = $&kit_loop_energy_drive_fj"
echo "kit_loop_energy_fj = $&kit_loop_energy_fj"
let oxa_x_fall_01_00_ps = oxa_d_01_00 * ps
echo "oxa_x_fall_01_00_ps = $&oxa_x_fall_01_00_ps"
let oxa_x_rise_00_01_ps = oxa_d_00_01 * ps
echo "oxa_x_rise_00_01_ps = $&oxa_x_rise_00_01_ps"
let oxa_x_fall_01_11_ps = oxa_d_01_11 * ps
echo "oxa_x_fall_01_11_ps = $&oxa_x_fall_01_11_ps"
let oxa_x_rise_11_10_ps = oxa_d_11_10 * ps
echo "oxa_x_rise_11_10_ps = $&oxa_x_rise_11_10_ps"
let oxa_x_fall_10_00_ps = oxa_d_10_00 * ps
echo "oxa_x_fall_10_00_ps = $&oxa_x_fall_10_00_ps"
let oxa_x_rise_00_10_ps = oxa_d_00_10 * ps
echo "oxa_x_rise_00_10_ps = $&oxa_x_rise_00_10_ps"
let oxa_x_fall_10_11_ps = oxa_d_10_11 * ps
echo "oxa_x_fall_10_11_ps = $&oxa_x_fall_10_11_ps"
let oxa_x_rise_11_01_ps = oxa_d_11_01 * ps
echo "oxa_x_rise_11_01_ps = $&oxa_x_rise_11_01_ps"
let oxa_slew_a_rise_ps = oxa_slew_a_rise * ps
echo "oxa_slew_a_rise_ps = $&oxa_slew_a_rise_ps"
let oxa_slew_a_fall_ps = oxa_slew_a_fall * ps
echo "oxa_slew_a_fall_ps = $&oxa_slew_a_fall_ps"
let oxa_slew_b_rise_ps = oxa_slew_b_rise * ps
echo "oxa_slew_b_rise_ps = $&oxa_slew_b_rise_ps"
let oxa_slew_b_fall_ps = oxa_slew_b_fall * ps
echo "oxa_slew_b_fall_ps = $&oxa_slew_b_fall_ps"
let oxa_loop_energy_cell_fj  = oxa_q_cell * fj
let oxa_loop_energy_drive_fj = oxa_q_drive * fj
let oxa_loop_energy_fj = oxa_loop_energy_cell_fj + oxa_loop_energy_drive_fj
echo "oxa_loop_energy_cell_fj = $&oxa_loop_energy_cell_fj"
echo "oxa_loop_energy_drive_fj = $&oxa_loop_energy_drive_fj"
echo "oxa_loop_energy_fj = $&oxa_loop_energy_fj"
.endc

.end

fa13a_energy: extracted oxa_fa13a_1 energy of B edges at A = CI = 1 over two windows
* ----------------------------------------------------------------------
* fa13a_energy.sp  internal energy of one arc against its window
* ----------------------------------------------------------------------

* models and corner, written by run.sh
.include corner.inc

* The extracted netlist is named by its path from the run folder
* (build/probes/fa13a_energy/CORNER).
.include ../../../extracted/oxa_fa13a_1.spice

* integration as in the characteriser
.option method=gear trtol=0.15 chgtol=1e-16

* device under test
X1   a   b   ci  s_n  co_n  vdd  vss  oxa_fa13a_1
C1   s_n   vss  1f
C2   co_n  vss  1f

* supplies
Vdd  vdd  0  {vdd}
Vss  vss  0  0

* inputs
* A and CI are held high. B rises at 40 ns into 111, where MID is a weak one
* that creeps up, and falls at 80 ns back into 101; each ramp is 31 ps
* (0.0186 ns from 20% to 80%).
Va   a   vss  {vdd}
Vci  ci  vss  {vdd}
Vb   b   vss  pwl( 0 0  40n 0  40.031n {vdd}  80n {vdd}  80.031n 0 )

.control
tran 5p 120n 0 5p
let q = -integ(i(vdd))
let p = -i(vdd) * v(vdd)

* energy over a window, less the power at its end times the window
meas tran q_r0  find q at=40n
meas tran q_r5  find q at=45n
meas tran q_r20 find q at=60n
meas tran p_r5  find p at=45n
meas tran p_r20 find p at=60n
meas tran q_f0  find q at=80n
meas tran q_f5  find q at=85n
meas tran q_f20 find q at=100n
meas tran p_f5  find p at=85n
meas tran p_f20 find p at=100n
meas tran vdd_v find v(vdd) at=1n

* S_N rises on the falling edge and takes C1 times vdd squared from VDD
let load = 1e-15 * vdd_v * vdd_v
let rise_5_fj   = ((q_r5  - q_r0) * vdd_v - p_r5  * 5e-9)  * 1e15
let rise_20_fj  = ((q_r20 - q_r0) * vdd_v - p_r20 * 20e-9) * 1e15
let fall_5_fj   = ((q_f5  - q_f0) * vdd_v - p_f5  * 5e-9  - load) * 1e15
let fall_20_fj  = ((q_f20 - q_f0) * vdd_v - p_f20 * 20e-9 - load) * 1e15
let total_5_fj  = rise_5_fj + fall_5_fj
let total_20_fj = rise_20_fj + fall_20_fj
let power_111_end_uw = p_r20 * 1e6
echo "rise_5_fj = $&rise_5_fj"
echo "rise_20_fj = $&rise_20_fj"
echo "fall_5_fj = $&fall_5_fj"
echo "fall_20_fj = $&fall_20_fj"
echo "total_5_fj = $&total_5_fj"
echo "total_20_fj = $&total_20_fj"
echo "power_111_end_uw = $&power_111_end_uw"
.endc

.end

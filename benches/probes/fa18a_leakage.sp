fa18a_leakage: oxa_fa18a_1 extracted supply current at A=B=1, CI=0
* ----------------------------------------------------------------------
* fa18a_leakage.sp  extracted oxa_fa18a_1 supply current after each entry
* ----------------------------------------------------------------------

* models and corner, written by run.sh
.include corner.inc

* The extracted netlist is named by its path from the run folder
* (build/probes/fa18a_leakage/CORNER), because the schematic on the
* source path has the same file name.
.include ../../../extracted/oxa_fa18a_1.spice

* device under test
X1   a   b   ci  s_n  co_n  vdd  vss  oxa_fa18a_1
C1   s_n   vss  1f
C2   co_n  vss  1f

* supplies
Vdd  vdd  0  {vdd}
Vss  vss  0  0

* inputs
* The predecessor vector is held for 20 ns, then A=B=1, CI=0 is entered
* with a 31 ps ramp (0.0186 ns from 20% to 80%) and held.
.param from_a=1 from_b=1 from_ci=0
Va   a   vss  pwl( 0 {from_a*vdd}   20n {from_a*vdd}   20.031n {vdd} )
Vb   b   vss  pwl( 0 {from_b*vdd}   20n {from_b*vdd}   20.031n {vdd} )
Vci  ci  vss  pwl( 0 {from_ci*vdd}  20n {from_ci*vdd}  20.031n 0     )

* integration
* Gear integration is used because the trapezoidal rule leaves I(VDD)
* alternating from one time point to the next by more than the leakage.
.option method=gear

.control
* Currents are reported in uA, positive when the supply delivers current.

* extracted netlist check
* Only the extracted netlist contains the wiring capacitor Cw0, so this
* line gives an error if the schematic was loaded instead.
let wire_cap_ff = @c.x1.cw0[capacitance] * 1e15
echo "wire_cap_cw0_ff = $&wire_cap_ff"

* operating point
op
let supply   = v(vdd)
let i_vdd_ua = -i(vdd) * 1e6
echo "corner = $corner"
echo "supply = $&supply"
echo "op_i_vdd_ua = $&i_vdd_ua"

* sample point
setplot const
let entry = 20n
let after = 20n
let step  = 10p

* transient from each predecessor
foreach from 0 1 2 3 4 5 7
  let bit_a  = floor($from / 4)
  let bit_b  = floor($from / 2) - 2 * bit_a
  let bit_ci = $from - 2 * floor($from / 2)
  alterparam from_a = $&bit_a
  alterparam from_b = $&bit_b
  alterparam from_ci = $&bit_ci
  set vector = "$&bit_a$&bit_b$&bit_ci"
  reset
  tran 10p 40n 0 10p
  linearize i(vdd)

  let index    = floor((const.entry + const.after) / const.step + 0.5)
  let i_vdd_ua = -i(vdd)[index] * 1e6
  echo "i_vdd_ua_20n_from_$vector = $&i_vdd_ua"
  destroy all
end
.endc

.end

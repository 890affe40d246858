fa9b_leakage: 9B adder supply and CI current at A=B=1, CI=0
* ----------------------------------------------------------------------
* fa9b_leakage.sp  9B static current, operating point against transient
* ----------------------------------------------------------------------

* models and corner, written by run.sh
.include corner.inc

.include fa9b.spice

* device under test
X1   a   b   ci  s_n  co_n  vdd  vss  fa9b
C1   s_n   vss  5f
C2   co_n  vss  5f

* supplies
Vdd  vdd  0  {vdd}
Vss  vss  0  0

* inputs
* The predecessor vector is held for 5 ns, then A=B=1, CI=0 is entered
* with a 50 ps edge and held to the end.
.param from_a=1 from_b=1 from_ci=0
Va   a   vss  pwl( 0 {from_a*vdd}   5n {from_a*vdd}   5.05n {vdd} )
Vb   b   vss  pwl( 0 {from_b*vdd}   5n {from_b*vdd}   5.05n {vdd} )
Vci  ci  vss  pwl( 0 {from_ci*vdd}  5n {from_ci*vdd}  5.05n 0     )

.control
* Currents are reported in uA and power in uW. I(VDD) is the current
* drawn from the supply, I(CI) the current flowing into the CI driver.

* operating point
op
let supply   = v(vdd)
let i_vdd_ua = -i(vdd) * 1e6
let i_ci_ua  = i(vci) * 1e6
let power_uw = supply * i_vdd_ua
let v_mid    = v(x1.mid)
echo "corner = $corner"
echo "supply = $&supply"
echo "op_i_vdd_ua = $&i_vdd_ua"
echo "op_i_ci_ua = $&i_ci_ua"
echo "op_power_uw = $&power_uw"
echo "op_v_mid = $&v_mid"

* sample points
setplot const
let entry   = 5n
let step    = 10p
let after   = vector(4) * 0
let after[0] = 0.5n
let after[1] = 20n
let after[2] = 100n
let after[3] = 1u
let best_vdd      = -1
let best_vdd_from = -1
let best_ci       = -1e9
let best_ci_from  = -1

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
  tran 10p 1010n 0 10p
  linearize v(vdd) v(x1.mid) i(vdd) i(vci)

  let n = 0
  foreach label 0n5 20n 100n 1u
    let index    = floor((const.entry + const.after[n]) / const.step + 0.5)
    let i_vdd_ua = -i(vdd)[index] * 1e6
    let i_ci_ua  = i(vci)[index] * 1e6
    let power_uw = v(vdd)[index] * i_vdd_ua
    let v_mid    = v(x1.mid)[index]
    echo "i_vdd_ua_{$label}_from_$vector = $&i_vdd_ua"
    echo "i_ci_ua_{$label}_from_$vector = $&i_ci_ua"
    echo "power_uw_{$label}_from_$vector = $&power_uw"
    echo "v_mid_{$label}_from_$vector = $&v_mid"

    if n eq 1
      if i_vdd_ua gt const.best_vdd
        let const.best_vdd      = i_vdd_ua
        let const.best_vdd_from = $from
      end
      if i_ci_ua gt const.best_ci
        let const.best_ci      = i_ci_ua
        let const.best_ci_from = $from
      end
    end
    let n = n + 1
  end
  destroy all
end

* largest current at 20 ns
setplot const
let bit_a  = floor(best_vdd_from / 4)
let bit_b  = floor(best_vdd_from / 2) - 2 * bit_a
let bit_ci = best_vdd_from - 2 * floor(best_vdd_from / 2)
echo "largest_i_vdd_20n_from = $&bit_a$&bit_b$&bit_ci"
let bit_a  = floor(best_ci_from / 4)
let bit_b  = floor(best_ci_from / 2) - 2 * bit_a
let bit_ci = best_ci_from - 2 * floor(best_ci_from / 2)
echo "largest_i_ci_20n_from = $&bit_a$&bit_b$&bit_ci"
.endc

.end

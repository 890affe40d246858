fa9b_claims: extracted oxa_fa9b_1, claimed nets in 111 after 20 ns from the opposite rails
* ----------------------------------------------------------------------
* fa9b_claims.sp  extracted oxa_fa9b_1, static claims of vector 111
* ----------------------------------------------------------------------

* models and corner, written by run.sh
.include corner.inc

* The run folder is build/probes/fa9b_claims/CORNER, so this is the
* netlist of make extract.
.include ../../../extracted/oxa_fa9b_1.spice

* devices under test, X2 started with its strong nets at their own rails
X1   a   b   ci  s_n   co_n   vdd  vss  oxa_fa9b_1
C1   s_n   vss  5f
C2   co_n  vss  5f
X2   a   b   ci  s_n2  co_n2  vdd  vss  oxa_fa9b_1
C3   s_n2  vss  5f
C4   co_n2 vss  5f

* supplies
Vdd  vdd  0  {vdd}
Vss  vss  0  0

* inputs, static at A = B = CI = 1
Va   a   vss  {vdd}
Vb   b   vss  {vdd}
Vci  ci  vss  {vdd}

* Each net that the swing rule claims in 111 starts at the rail opposite
* to its claim: S_N and CO_N strong 0, MID_N strong 0, CARRY strong 1,
* MID and SUM weak 1, D doubly weak 1. N1 floats and is left free. In X2
* only MID, SUM and D start at the opposite rail.
.ic v(s_n)={vdd} v(co_n)={vdd} v(x1.mid_n)={vdd}
.ic v(x1.carry)=0 v(x1.mid)=0 v(x1.sum)=0 v(x1.d)=0
.ic v(s_n2)=0 v(co_n2)=0 v(x2.mid_n)=0 v(x2.carry)={vdd}
.ic v(x2.mid)=0 v(x2.sum)=0 v(x2.d)=0

.control
tran 10p 20n 0 10p

* levels at 20 ns
let end = length(time) - 1
echo "corner = $corner"
let s_n_20ns   = v(s_n)[end]
let co_n_20ns  = v(co_n)[end]
let carry_20ns = v(x1.carry)[end]
let mid_20ns   = v(x1.mid)[end]
let mid_n_20ns = v(x1.mid_n)[end]
let sum_20ns   = v(x1.sum)[end]
let d_20ns     = v(x1.d)[end]
echo "s_n_20ns = $&s_n_20ns"
echo "co_n_20ns = $&co_n_20ns"
echo "carry_20ns = $&carry_20ns"
echo "mid_20ns = $&mid_20ns"
echo "mid_n_20ns = $&mid_n_20ns"
echo "sum_20ns = $&sum_20ns"
echo "d_20ns = $&d_20ns"

* D over the run, and with the strong nets started at their own rails
let d_least    = vecmin(v(x1.d))
let d_greatest = vecmax(v(x1.d))
let d_own_20ns = v(x2.d)[end]
echo "d_least = $&d_least"
echo "d_greatest = $&d_greatest"
echo "d_own_20ns = $&d_own_20ns"
let finish = time[end]
echo "finish = $&finish"
.endc

.end

fa18a_levels: oxa_fa18a_1 output levels after every input transition
* ----------------------------------------------------------------------
* fa18a_levels.sp  oxa_fa18a_1 levels across all input transitions
* ----------------------------------------------------------------------

* models and corner, written by run.sh
.include corner.inc

.include oxa_fa18a_1.spice

* device under test
X1   a   b   ci  s_n  co_n  vdd  vss  oxa_fa18a_1
C1   s_n   vss  5f
C2   co_n  vss  5f

* supplies
Vdd  vdd  0  {vdd}
Vss  vss  0  0

* inputs
* The 57 vectors (A B CI, 5 ns each) form an Eulerian circuit of the
* complete directed graph on the 8 vectors, so every vector is entered
* from each of the other seven exactly once:
* 000 001 000 010 000 011 000 100 000 101 000 110 000 111 001 010
* 001 011 001 100 001 101 001 110 001 111 010 011 010 100 010 101
* 010 110 010 111 011 100 011 101 011 110 011 111 100 101 100 110
* 100 111 101 110 101 111 110 111 000
Va   a   vss  pwl( 0       0
+                 35n     0     35.05n  {vdd} 40n     {vdd} 40.05n  0
+                 45n     0     45.05n  {vdd} 50n     {vdd} 50.05n  0
+                 55n     0     55.05n  {vdd} 60n     {vdd} 60.05n  0
+                 65n     0     65.05n  {vdd} 70n     {vdd} 70.05n  0
+                 95n     0     95.05n  {vdd} 100n    {vdd} 100.05n 0
+                 105n    0     105.05n {vdd} 110n    {vdd} 110.05n 0
+                 115n    0     115.05n {vdd} 120n    {vdd} 120.05n 0
+                 125n    0     125.05n {vdd} 130n    {vdd} 130.05n 0
+                 145n    0     145.05n {vdd} 150n    {vdd} 150.05n 0
+                 155n    0     155.05n {vdd} 160n    {vdd} 160.05n 0
+                 165n    0     165.05n {vdd} 170n    {vdd} 170.05n 0
+                 175n    0     175.05n {vdd} 180n    {vdd} 180.05n 0
+                 185n    0     185.05n {vdd} 190n    {vdd} 190.05n 0
+                 195n    0     195.05n {vdd} 200n    {vdd} 200.05n 0
+                 205n    0     205.05n {vdd} 210n    {vdd} 210.05n 0
+                 215n    0     215.05n {vdd} 280n    {vdd} 280.05n 0
+               )
Vb   b   vss  pwl( 0       0
+                 15n     0     15.05n  {vdd} 20n     {vdd} 20.05n  0
+                 25n     0     25.05n  {vdd} 30n     {vdd} 30.05n  0
+                 55n     0     55.05n  {vdd} 60n     {vdd} 60.05n  0
+                 65n     0     65.05n  {vdd} 70n     {vdd} 70.05n  0
+                 75n     0     75.05n  {vdd} 80n     {vdd} 80.05n  0
+                 85n     0     85.05n  {vdd} 90n     {vdd} 90.05n  0
+                 115n    0     115.05n {vdd} 120n    {vdd} 120.05n 0
+                 125n    0     125.05n {vdd} 145n    {vdd} 145.05n 0
+                 150n    0     150.05n {vdd} 155n    {vdd} 155.05n 0
+                 160n    0     160.05n {vdd} 185n    {vdd} 185.05n 0
+                 190n    0     190.05n {vdd} 195n    {vdd} 195.05n 0
+                 200n    0     200.05n {vdd} 220n    {vdd} 220.05n 0
+                 235n    0     235.05n {vdd} 240n    {vdd} 240.05n 0
+                 245n    0     245.05n {vdd} 250n    {vdd} 250.05n 0
+                 255n    0     255.05n {vdd} 260n    {vdd} 260.05n 0
+                 265n    0     265.05n {vdd} 280n    {vdd} 280.05n 0
+               )
Vci  ci  vss  pwl( 0       0
+                 5n      0     5.05n   {vdd} 10n     {vdd} 10.05n  0
+                 25n     0     25.05n  {vdd} 30n     {vdd} 30.05n  0
+                 45n     0     45.05n  {vdd} 50n     {vdd} 50.05n  0
+                 65n     0     65.05n  {vdd} 75n     {vdd} 75.05n  0
+                 80n     0     80.05n  {vdd} 95n     {vdd} 95.05n  0
+                 100n    0     100.05n {vdd} 115n    {vdd} 115.05n 0
+                 120n    0     120.05n {vdd} 130n    {vdd} 130.05n 0
+                 135n    0     135.05n {vdd} 140n    {vdd} 140.05n 0
+                 155n    0     155.05n {vdd} 160n    {vdd} 160.05n 0
+                 175n    0     175.05n {vdd} 185n    {vdd} 185.05n 0
+                 190n    0     190.05n {vdd} 205n    {vdd} 205.05n 0
+                 210n    0     210.05n {vdd} 220n    {vdd} 220.05n 0
+                 225n    0     225.05n {vdd} 230n    {vdd} 230.05n 0
+                 245n    0     245.05n {vdd} 255n    {vdd} 255.05n 0
+                 260n    0     260.05n {vdd} 270n    {vdd} 270.05n 0
+                 275n    0     275.05n {vdd} 280n    {vdd} 280.05n 0
+               )

.control
tran 10p 285n 0 10p
linearize v(a) v(b) v(ci) v(s_n) v(co_n) v(x1.sum) v(x1.carry) v(vdd)

* limits
let supply     = v(vdd)[0]
let half       = supply / 2
let low_limit  = 0.12
let high_limit = supply - 0.12
let points     = 500
let vectors    = 57

* per node: s_n co_n sum carry
let expect     = vector(4) * 0
let level      = vector(4) * 0
let worst_high = vector(4) * 0 + 2 * supply
let high_code  = vector(4) * 0 - 1
let high_from  = vector(4) * 0 - 1
let worst_low  = vector(4) * 0 - supply
let low_code   = vector(4) * 0 - 1
let low_from   = vector(4) * 0 - 1

let seen           = vector(64) * 0
let transitions    = 0
let failures       = 0
let start_failures = 0
let previous       = -1

* walk the vectors
* Every level is read 10 ps before the next input edge.
let k = 0
while k < vectors
  let index      = (k + 1) * points - 1
  let bit_a      = v(a)[index] gt half
  let bit_b      = v(b)[index] gt half
  let bit_c      = v(ci)[index] gt half
  let code       = 4 * bit_a + 2 * bit_b + bit_c
  let total      = bit_a + bit_b + bit_c
  let sum_true   = total - 2 * floor(total / 2)
  let carry_true = total ge 2

  let expect[0] = 1 - sum_true
  let expect[1] = 1 - carry_true
  let expect[2] = sum_true
  let expect[3] = carry_true
  let level[0]  = v(s_n)[index]
  let level[1]  = v(co_n)[index]
  let level[2]  = v(x1.sum)[index]
  let level[3]  = v(x1.carry)[index]

  * output check
  let wrong = 0
  let n = 0
  while n < 2
    if expect[n]
      if level[n] le high_limit
        let wrong = 1
      end
    else
      if level[n] ge low_limit
        let wrong = 1
      end
    end
    let n = n + 1
  end

  if k eq 0
    let start_failures = wrong
  else
    let failures = failures + wrong
    let pair = 8 * previous + code
    if (seen[pair] eq 0) and (previous ne code)
      let transitions = transitions + 1
    end
    let seen[pair] = seen[pair] + 1

    * weakest levels
    let n = 0
    while n < 4
      if expect[n]
        if level[n] lt worst_high[n]
          let worst_high[n] = level[n]
          let high_code[n]  = code
          let high_from[n]  = previous
        end
      else
        if level[n] gt worst_low[n]
          let worst_low[n] = level[n]
          let low_code[n]  = code
          let low_from[n]  = previous
        end
      end
      let n = n + 1
    end
  end

  let previous = code
  let k = k + 1
end

* results
echo "corner = $corner"
echo "supply = $&supply"
echo "transitions = $&transitions"
echo "failures = $&failures"
echo "start_failures = $&start_failures"
let n = 0
foreach node s_n co_n sum carry
  let value = worst_high[n]
  let to    = high_code[n]
  let from  = high_from[n]
  let to_a  = floor(to / 4)
  let to_b  = floor(to / 2) - 2 * to_a
  let to_c  = to - 2 * floor(to / 2)
  let fr_a  = floor(from / 4)
  let fr_b  = floor(from / 2) - 2 * fr_a
  let fr_c  = from - 2 * floor(from / 2)
  echo "{$node}_worst_high = $&value"
  echo "{$node}_worst_high_vector = $&to_a$&to_b$&to_c"
  echo "{$node}_worst_high_from = $&fr_a$&fr_b$&fr_c"

  let value = worst_low[n]
  let to    = low_code[n]
  let from  = low_from[n]
  let to_a  = floor(to / 4)
  let to_b  = floor(to / 2) - 2 * to_a
  let to_c  = to - 2 * floor(to / 2)
  let fr_a  = floor(from / 4)
  let fr_b  = floor(from / 2) - 2 * fr_a
  let fr_c  = from - 2 * floor(from / 2)
  echo "{$node}_worst_low = $&value"
  echo "{$node}_worst_low_vector = $&to_a$&to_b$&to_c"
  echo "{$node}_worst_low_from = $&fr_a$&fr_b$&fr_c"
  let n = n + 1
end
.endc

.end

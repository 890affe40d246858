fa18a_sequence: extracted oxa_fa18a_1, worst levels over every entry of every vector
* ----------------------------------------------------------------------
* fa18a_sequence.sp  extracted oxa_fa18a_1 levels, 20 ns a vector
* ----------------------------------------------------------------------

* models and corner, written by run.sh
.include corner.inc

* The run folder is build/probes/fa18a_sequence/CORNER, so this is the
* netlist of make extract.
.include ../../../extracted/oxa_fa18a_1.spice

* device under test
X1   a   b   ci  s_n  co_n  vdd  vss  oxa_fa18a_1
C1   s_n   vss  5f
C2   co_n  vss  5f

* supplies
Vdd  vdd  0  {vdd}
Vss  vss  0  0

* inputs
* The 57 vectors (A B CI, 20 ns each, 50 ps edges) form an Eulerian
* circuit of the complete directed graph on the 8 vectors, so every vector
* is entered from each of the other seven exactly once:
* 000 001 000 010 000 011 000 100 000 101 000 110 000 111 001 010
* 001 011 001 100 001 101 001 110 001 111 010 011 010 100 010 101
* 010 110 010 111 011 100 011 101 011 110 011 111 100 101 100 110
* 100 111 101 110 101 111 110 111 000
Va   a   vss  pwl( 0        0
+                 140n     0     140.05n  {vdd} 160n     {vdd} 160.05n  0
+                 180n     0     180.05n  {vdd} 200n     {vdd} 200.05n  0
+                 220n     0     220.05n  {vdd} 240n     {vdd} 240.05n  0
+                 260n     0     260.05n  {vdd} 280n     {vdd} 280.05n  0
+                 380n     0     380.05n  {vdd} 400n     {vdd} 400.05n  0
+                 420n     0     420.05n  {vdd} 440n     {vdd} 440.05n  0
+                 460n     0     460.05n  {vdd} 480n     {vdd} 480.05n  0
+                 500n     0     500.05n  {vdd} 520n     {vdd} 520.05n  0
+                 580n     0     580.05n  {vdd} 600n     {vdd} 600.05n  0
+                 620n     0     620.05n  {vdd} 640n     {vdd} 640.05n  0
+                 660n     0     660.05n  {vdd} 680n     {vdd} 680.05n  0
+                 700n     0     700.05n  {vdd} 720n     {vdd} 720.05n  0
+                 740n     0     740.05n  {vdd} 760n     {vdd} 760.05n  0
+                 780n     0     780.05n  {vdd} 800n     {vdd} 800.05n  0
+                 820n     0     820.05n  {vdd} 840n     {vdd} 840.05n  0
+                 860n     0     860.05n  {vdd} 1120n    {vdd} 1120.05n 0
+               )
Vb   b   vss  pwl( 0        0
+                 60n      0     60.05n   {vdd} 80n      {vdd} 80.05n   0
+                 100n     0     100.05n  {vdd} 120n     {vdd} 120.05n  0
+                 220n     0     220.05n  {vdd} 240n     {vdd} 240.05n  0
+                 260n     0     260.05n  {vdd} 280n     {vdd} 280.05n  0
+                 300n     0     300.05n  {vdd} 320n     {vdd} 320.05n  0
+                 340n     0     340.05n  {vdd} 360n     {vdd} 360.05n  0
+                 460n     0     460.05n  {vdd} 480n     {vdd} 480.05n  0
+                 500n     0     500.05n  {vdd} 580n     {vdd} 580.05n  0
+                 600n     0     600.05n  {vdd} 620n     {vdd} 620.05n  0
+                 640n     0     640.05n  {vdd} 740n     {vdd} 740.05n  0
+                 760n     0     760.05n  {vdd} 780n     {vdd} 780.05n  0
+                 800n     0     800.05n  {vdd} 880n     {vdd} 880.05n  0
+                 940n     0     940.05n  {vdd} 960n     {vdd} 960.05n  0
+                 980n     0     980.05n  {vdd} 1000n    {vdd} 1000.05n 0
+                 1020n    0     1020.05n {vdd} 1040n    {vdd} 1040.05n 0
+                 1060n    0     1060.05n {vdd} 1120n    {vdd} 1120.05n 0
+               )
Vci  ci  vss  pwl( 0        0
+                 20n      0     20.05n   {vdd} 40n      {vdd} 40.05n   0
+                 100n     0     100.05n  {vdd} 120n     {vdd} 120.05n  0
+                 180n     0     180.05n  {vdd} 200n     {vdd} 200.05n  0
+                 260n     0     260.05n  {vdd} 300n     {vdd} 300.05n  0
+                 320n     0     320.05n  {vdd} 380n     {vdd} 380.05n  0
+                 400n     0     400.05n  {vdd} 460n     {vdd} 460.05n  0
+                 480n     0     480.05n  {vdd} 520n     {vdd} 520.05n  0
+                 540n     0     540.05n  {vdd} 560n     {vdd} 560.05n  0
+                 620n     0     620.05n  {vdd} 640n     {vdd} 640.05n  0
+                 700n     0     700.05n  {vdd} 740n     {vdd} 740.05n  0
+                 760n     0     760.05n  {vdd} 820n     {vdd} 820.05n  0
+                 840n     0     840.05n  {vdd} 880n     {vdd} 880.05n  0
+                 900n     0     900.05n  {vdd} 920n     {vdd} 920.05n  0
+                 980n     0     980.05n  {vdd} 1020n    {vdd} 1020.05n 0
+                 1040n    0     1040.05n {vdd} 1080n    {vdd} 1080.05n 0
+                 1100n    0     1100.05n {vdd} 1120n    {vdd} 1120.05n 0
+               )

.control
tran 10p 1140n 0 10p
linearize v(a) v(b) v(ci) v(s_n) v(co_n) v(x1.sum) v(x1.carry) v(x1.mid) v(vdd)

let supply  = v(vdd)[0]
let half    = supply / 2
let points  = 2000
let vectors = 57

* per node: s_n co_n sum carry mid
let expect     = vector(5) * 0
let level      = vector(5) * 0
let worst_high = vector(5) * 0 + 2 * supply
let high_code  = vector(5) * 0 - 1
let high_from  = vector(5) * 0 - 1
let worst_low  = vector(5) * 0 - supply
let low_code   = vector(5) * 0 - 1
let low_from   = vector(5) * 0 - 1
let top_high   = vector(5) * 0 - supply
let top_code   = vector(5) * 0 - 1
let top_from   = vector(5) * 0 - 1
let bottom_low = vector(5) * 0 + 2 * supply
let bottom_code = vector(5) * 0 - 1
let bottom_from = vector(5) * 0 - 1

let seen        = vector(64) * 0
let transitions = 0
let previous    = -1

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
  let expect[4] = bit_a eq bit_b
  let level[0]  = v(s_n)[index]
  let level[1]  = v(co_n)[index]
  let level[2]  = v(x1.sum)[index]
  let level[3]  = v(x1.carry)[index]
  let level[4]  = v(x1.mid)[index]

  if k gt 0
    let pair = 8 * previous + code
    if (seen[pair] eq 0) and (previous ne code)
      let transitions = transitions + 1
    end
    let seen[pair] = seen[pair] + 1

    * weakest levels, and the greatest 1 and least 0
    let n = 0
    while n < 5
      if expect[n]
        if level[n] lt worst_high[n]
          let worst_high[n] = level[n]
          let high_code[n]  = code
          let high_from[n]  = previous
        end
        if level[n] gt top_high[n]
          let top_high[n] = level[n]
          let top_code[n] = code
          let top_from[n] = previous
        end
      else
        if level[n] gt worst_low[n]
          let worst_low[n] = level[n]
          let low_code[n]  = code
          let low_from[n]  = previous
        end
        if level[n] lt bottom_low[n]
          let bottom_low[n]  = level[n]
          let bottom_code[n] = code
          let bottom_from[n] = previous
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
let n = 0
foreach node s_n co_n sum carry mid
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

  let value = top_high[n]
  let to    = top_code[n]
  let from  = top_from[n]
  let to_a  = floor(to / 4)
  let to_b  = floor(to / 2) - 2 * to_a
  let to_c  = to - 2 * floor(to / 2)
  let fr_a  = floor(from / 4)
  let fr_b  = floor(from / 2) - 2 * fr_a
  let fr_c  = from - 2 * floor(from / 2)
  echo "{$node}_greatest_high = $&value"
  echo "{$node}_greatest_high_vector = $&to_a$&to_b$&to_c"
  echo "{$node}_greatest_high_from = $&fr_a$&fr_b$&fr_c"

  let value = bottom_low[n]
  let to    = bottom_code[n]
  let from  = bottom_from[n]
  let to_a  = floor(to / 4)
  let to_b  = floor(to / 2) - 2 * to_a
  let to_c  = to - 2 * floor(to / 2)
  let fr_a  = floor(from / 4)
  let fr_b  = floor(from / 2) - 2 * fr_a
  let fr_c  = from - 2 * floor(from / 2)
  echo "{$node}_least_low = $&value"
  echo "{$node}_least_low_vector = $&to_a$&to_b$&to_c"
  echo "{$node}_least_low_from = $&fr_a$&fr_b$&fr_c"
  let n = n + 1
end

* operating point with every input at 1
alter @va[pwl]  = [ 0 $&supply 1 $&supply ]
alter @vb[pwl]  = [ 0 $&supply 1 $&supply ]
alter @vci[pwl] = [ 0 $&supply 1 $&supply ]
op
let s_n_dc_111   = v(s_n)
let co_n_dc_111  = v(co_n)
let sum_dc_111   = v(x1.sum)
let carry_dc_111 = v(x1.carry)
let mid_dc_111   = v(x1.mid)
echo "s_n_dc_111 = $&s_n_dc_111"
echo "co_n_dc_111 = $&co_n_dc_111"
echo "sum_dc_111 = $&sum_dc_111"
echo "carry_dc_111 = $&carry_dc_111"
echo "mid_dc_111 = $&mid_dc_111"
.endc

.end

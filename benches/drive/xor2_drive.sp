xor2_drive: XOR2 behind a kit sg13g2_inv_1 on each input, X into 10 fF
* ----------------------------------------------------------------------
* xor2_drive.sp  XOR2 delay from a kit inverter's input
* ----------------------------------------------------------------------

* models and corner, written by the runner
.include corner.inc

* driver and device under test
* dut.inc, written by the runner, holds the subcircuit xor2_dut with the
* ports A B X VDD VSS around the cell under test and its netlist.
.include sg13g2_stdcell.spice
.include dut.inc

* integration as in the characteriser
.option method=gear trtol=0.15 chgtol=1e-16

* supplies
Vdd  vdd  0  {vdd}
Vss  vss  0  0

* A behind the inverter, B held
XDa  a1   ina  vdd  vss  sg13g2_inv_1
X1   a1   b1   x1   vdd  vss  xor2_dut
C1   x1   vss  10f
Vb1  b1   vss  {held*vdd}

* B behind the inverter, A held
XDb  b2   inb  vdd  vss  sg13g2_inv_1
X2   a2   b2   x2   vdd  vss  xor2_dut
C2   x2   vss  10f
Va2  a2   vss  {held*vdd}

* inverter inputs
* A straight ramp from rail to rail whose 20% to 80% time is 0.174 ns, so it
* lasts 0.29 ns. Each edge starts at 1 ns from the operating point.
.param held=0 start=0 ramp=0.29n
Vina  ina  vss  pwl( 0 {start*vdd}  1n {start*vdd}  {1n+ramp} {(1-start)*vdd} )
Vinb  inb  vss  pwl( 0 {start*vdd}  1n {start*vdd}  {1n+ramp} {(1-start)*vdd} )

.control
* Delays in ns from the 50% crossing of the inverter's input to the last
* 50% crossing of X, and of the inverter's output (the cell's pin), with
* the 20% to 80% slew of the pin. Names give the switching pin, the held
* pin's level and the edge of X.
echo "corner = $corner"
let value = @c1[capacitance] * 1e12
echo "load_a_pf = $&value"
let value = @c2[capacitance] * 1e12
echo "load_b_pf = $&value"

foreach held 0 1
  foreach start 0 1
    alterparam held = $held
    alterparam start = $start
    reset
    tran 1p 20n 0 10p

    let half = v(vdd)[0] / 2
    let low  = v(vdd)[0] * 0.2
    let high = v(vdd)[0] * 0.8
    if $start eq 0
      set in_edge = rise
      set pin_edge = fall
    else
      set in_edge = fall
      set pin_edge = rise
    end
    let after = 1 - ($held eq $start)
    if after eq 1
      set x_edge = rise
    else
      set x_edge = fall
    end
    if $held eq 0
      set other_a = b0
      set other_b = a0
    else
      set other_a = b1
      set other_b = a1
    end

    meas tran t_a trig v(ina) val=$&half $in_edge=1 targ v(x1) val=$&half $x_edge=last
    meas tran t_b trig v(inb) val=$&half $in_edge=1 targ v(x2) val=$&half $x_edge=last
    meas tran d_a trig v(ina) val=$&half $in_edge=1 targ v(a1) val=$&half $pin_edge=last
    meas tran d_b trig v(inb) val=$&half $in_edge=1 targ v(b2) val=$&half $pin_edge=last
    if $start eq 0
      meas tran s_a trig v(a1) val=$&high fall=last targ v(a1) val=$&low fall=last
      meas tran s_b trig v(b2) val=$&high fall=last targ v(b2) val=$&low fall=last
      meas tran i_a trig v(ina) val=$&low rise=1 targ v(ina) val=$&high rise=1
      meas tran i_b trig v(inb) val=$&low rise=1 targ v(inb) val=$&high rise=1
    else
      meas tran s_a trig v(a1) val=$&low rise=last targ v(a1) val=$&high rise=last
      meas tran s_b trig v(b2) val=$&low rise=last targ v(b2) val=$&high rise=last
      meas tran i_a trig v(ina) val=$&high fall=1 targ v(ina) val=$&low fall=1
      meas tran i_b trig v(inb) val=$&high fall=1 targ v(inb) val=$&low fall=1
    end

    let value = t_a * 1e9
    echo "delay_a_{$other_a}_x_{$x_edge}_ns = $&value"
    let value = t_b * 1e9
    echo "delay_b_{$other_b}_x_{$x_edge}_ns = $&value"
    let value = d_a * 1e9
    echo "driver_a_{$other_a}_x_{$x_edge}_ns = $&value"
    let value = d_b * 1e9
    echo "driver_b_{$other_b}_x_{$x_edge}_ns = $&value"
    let value = s_a * 1e9
    echo "slew_a_{$other_a}_x_{$x_edge}_ns = $&value"
    let value = s_b * 1e9
    echo "slew_b_{$other_b}_x_{$x_edge}_ns = $&value"
    let value = i_a * 1e9
    echo "input_a_{$other_a}_x_{$x_edge}_ns = $&value"
    let value = i_b * 1e9
    echo "input_b_{$other_b}_x_{$x_edge}_ns = $&value"
    destroy all
  end
end
echo "bench complete"
.endc

.end
